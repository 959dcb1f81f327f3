hyalinecharge datasheet
=======================

hyalinecharge is a charge-balancing current-to-frequency converter for the negative current
of an ionization chamber, on IHP SG13G2. Every count returns 1 pC to the integrator's summing
node, so a window of N counts over T seconds reads a current of N x 1 pC / T. A 5-bit trim
sets the charge per count in production, and a 32-bit window counter on the 1.2 V side
delivers the count of each window. The converter runs from 3.3 V analog and 1.2 V logic
supplies with a 10 MHz clock, from -15 to 55 C.

Its low end is set by the leakage of the summing node. The node sits at vcm = 1.5 V above
the substrate, and every switch on it is an sg13_hv nMOS whose gate is at 0 V when off, so an
off switch has Vgs = -1.5 V and almost no voltage across it. What is left is the junction
leakage of a few small diffusions, a few femtoamperes at 55 C.

Features:

- 1 pC per count, trimmed to within 2 % at every corner, full scale 5 uA (one count every
  two clocks)
- 10 pA to 4 uA within 0.7 % over 10 s windows (model), under 10 fA of summing-node
  leakage at 55 C (extracted)
- 0.82 mW from both supplies at 4 uA
- isolate mode for a self-test of the node's own leakage
- overload flag after 16 injection decisions in a row with the comparator high
- 32-bit window counter, back-to-back windows of up to 2^32 - 1 clocks (429 s)

Block diagram
-------------

::

                Cf 2 pF (cap_cmim)
            +-----||------+
            +--[T-switch]-+            vth 2.0 V
            |             |               |
    iin --[Sin]-- sum --(-)\              |          comp      +-------------+
     | \           |       OTA >-- out --(+)\ CMP >--[ls_down]--| sequencer   |-- count, overload
     |  [Sp]-vcm   |  vcm-(+)/            (-)/ hyst            |             |
    Cs 9-65 pF     |                                           | window      |-- n_counts[31:0]
                  [S2]-- crt --||-- left plates --[injector]<--[ls_up]-inj  |-- valid
                  [S1]-- vcm     Cref array        vcm / vchg  [ls_up]-rst, | -- window_overload
                                 (5 trim bits)     trim[4:0]-->[ls_up] x5   +-------------+
                                                                              clk rst_n isolate
                                                                              window_len[31:0]

The chamber pulls current out of iin, so the integrator's output out ramps up from vcm at
I/Cf. When out crosses vth, the comparator goes high, and the sequencer injects
Cref x (vchg - vcm) = 1 pC for one clock, which takes out down by 0.5 V. While the
comparator stays high it injects on every second clock. The window counter counts the
injections over windows of a set number of clocks.

.. list-table:: Blocks
   :header-rows: 1

   * - block
     - what it is
   * - hc_ota
     - two-stage Miller OTA with a pMOS input pair, about 200 uA
   * - hc_sw
     - the source-shifted switches on the summing node: Sin, Sp, the reset T-switch, S1, S2
   * - hc_cref
     - reference array of cap_cmim units, 84 base units and five binary trim bits, 10 fF
       a unit with its drawn fringe
   * - hc_injector
     - non-overlapping phases from inj, and the left-plate switches gated by the trim bits
   * - hc_comparator
     - continuous-time comparator with an nMOS input pair and about 17 mV of hysteresis
   * - hc_bias
     - beta-multiplier bias with start-up, 10 uA references
   * - hc_ls_up, hc_ls_down
     - level shifters between 1.2 V and 3.3 V
   * - hc_core
     - the summing-node core as drawn: hc_ota, hc_sw, Cf and hc_cref
   * - hc_logic
     - the sequencer and the window counter on sg13g2_stdcell

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - domain
     - function
   * - iin
     - input
     - analog
     - chamber current, drawn out of the pin (negative current); held at vcm in reset and
       isolate
   * - vcm
     - input
     - analog
     - 1.5 V reference, the summing node's level, from outside
   * - vchg
     - input
     - analog
     - 2.5 V reference; vchg - vcm = 1.0 V is the reference step of the array
   * - vth
     - input
     - analog
     - 2.0 V comparator threshold
   * - vdda
     - supply
     - 3.3 V
     - analog supply, 3.0 to 3.6 V
   * - vddd
     - supply
     - 1.2 V
     - logic supply, 1.08 to 1.32 V
   * - vss
     - supply
     -
     - ground, the substrate
   * - clk
     - input
     - 1.2 V
     - 10 MHz clock
   * - rst_n
     - input
     - 1.2 V
     - reset, low active, asynchronous assert and synchronised release
   * - isolate
     - input
     - 1.2 V
     - high: Sin open and iin held at vcm, the node integrates only its own leakage
   * - trim[4:0]
     - input
     - 1.2 V
     - static trim code; the charge per count goes as 84 + code
   * - window_len[31:0]
     - input
     - 1.2 V
     - window length in clocks, taken at the start of each window; 0 stops the windows
   * - n_counts[31:0]
     - output
     - 1.2 V
     - count of the last complete window, held until the next one ends
   * - valid
     - output
     - 1.2 V
     - high for one clock when n_counts and window_overload take a new window's result
   * - window_overload
     - output
     - 1.2 V
     - overload was high at some clock of the window in n_counts
   * - count
     - output
     - 1.2 V
     - high for the clock of each injection
   * - overload
     - output
     - 1.2 V
     - high from the 16th injection decision in a row with the comparator high until the
       comparator falls

Modes
-----

.. list-table::
   :header-rows: 1

   * - mode
     - entered by
     - what happens
   * - reset
     - rst_n low, and for 24 clocks after its synchronised release or any change of isolate
     - T-switch closed, so out = sum = vcm; Sin open and Sp closed, so iin is held at vcm
       and the chamber's charge goes to the vcm source; no injection; the window in
       progress is discarded
   * - integrate
     - the end of the reset hold with isolate low
     - Sin closed, Sp open; out ramps at I/Cf and each crossing of vth gives one injection
   * - inject
     - the comparator high at a decision
     - one clock: S1 opens, S2 closes, the selected left plates step from vcm to vchg; the
       next clock recharges the array
   * - isolate
     - isolate high, through a reset hold
     - Sin open, Sp closed; the converter integrates only its own summing-node leakage
       (self-test); leaving it passes through reset again
   * - overload
     - 16 injection decisions in a row with the comparator high
     - overload is raised, and window_overload marks the window

The sequencer samples the comparator on a rising clock edge and again on the falling edge,
and decides on an injection at each rising edge two clocks after the last one began, from the
sample taken at the end of the inject phase. A crossing at low current therefore gives one
injection, and a comparator that stays high gives one every two clocks, which sets the full
scale at 1 pC / 200 ns = 5 uA. From a crossing to the left plates stepping takes at most two
clocks and the comparator's delay.

The window counter starts a window when integrate or isolate begins (the sequencer's
restart pulse), and then runs windows of window_len clocks back to back. A count on the
last clock of a window belongs to it. A reset hold, which every mode change passes through,
discards the window in progress, so every result covers whole clocks of one mode. The
current of a window is n_counts x Q / (window_len x 100 ns), with Q the trimmed charge per
count.

Electrical characteristics
--------------------------

.. electrical table: generated by doc/datasheet.py, do not edit by hand

.. end of electrical table

Transfer curve and linearity
----------------------------

.. figure:: linearity.png

The count-derived current against the true current from 1 pA to 4 uA, from the
real-number model with the trimmed code and the extracted leakage, over 10 s windows
(100 s windows from 1 pA to 10 nA). The error at low currents is mostly the trim's
residual, with quantisation below 100 pA. At high currents the gain-bandwidth of the OTA
adds charge to each count.

The model runs the real sequencer and window counter in Verilator around a real-number
model of the analog part. Its parameters come from block simulations at the same corner:
the charge of one injection for the base and each trim bit (tb/inj_code.sp, extracted core),
the loop's unity-gain frequencies and offset (tb/loop.sp), Cf, the node's parasitic and out's
rails (model/core_char.sp), the injection residual with 65 pF (model/residual.sp), the
comparator's trip points and delays (tb/blocks/bias_cmp_tran.sp) and the summing-node
leakage (tb/leak.sp). Its equations:

- the integrator's charge q, taken from the summing node since reset, grows at
  dq/dt = I_in + I_leak while integrating (I_leak alone in isolate); reset sets q = 0;
- out = vcm + vos + q/Cf plus the tail of the last injection, which decays with the loop's
  time constant 1/(2 pi f_u), clamped to the OTA's rails;
- an injection carries Q_code (1 - r) + C_array (I/Cf)/(2 pi GBW), where
  Q_code = q_base + the charges of the set trim bits and r is the residual left on the
  array when S2 opens; the second term is the charge that the array takes from the summing
  node while the OTA lags a ramp;
- with out at its rail, the summing node sags by the uncounted charge over
  Cf + Cs + C_par, down to -0.6 V, where the junctions on it conduct;
- comp rises the rising delay after out passes the upper trip point and falls the falling
  delay after out passes the lower one.

Between injections the harness lets one evaluated clock stand for many while the
sequencer is idle, which gives the same counts as clocking every edge (tests/test_model.py).

Convert waveform
----------------

.. figure:: convert_typical.png

The typical convert run of the named CI run (extracted core, sequencer co-simulated):
out, sum and the injections as the current steps from 0.5 to 4 uA.

Loop gain
---------

.. figure:: loop_gain.png

The integrator's loop gain by Tian's method on the extracted core, with 9, 22 and 65 pF of
source capacitance at typical (tb/loop.sp). Sin's on-resistance hides Cs from the loop at
high frequency, so the unity-gain frequency and the margin hardly move with Cs.

Layout
------

.. figure:: hc_core_layout.png

The summing-node core as drawn (layout/hc_core.py), from left to right: the reference
array with its ring of dummies, the switches in their guard ring with Cf above them, the
OTA's input pair in its own well, the nMOS mirror and second stage, Cc with the nulling
resistor, and the pMOS current sources in the vdda well. It passes the kit's DRC and matches
its schematic (signoff/hc_core.toml). The other analog blocks are schematics with estimated
wire loads.

.. figure:: hc_logic_layout.png

hc_logic routed by the kit's stock OpenROAD flow (flow/config.mk).

Trim
----

The charge per count goes as 84 + code, in steps of about 1 %, from -16 % to +15 % of the
nominal code 16. A part is trimmed with its chamber's capacitance on iin, since the
injection residual depends on it:

1. Run the converter at 27 C with 2.25 uA and code 16, and take the charge per count Q16
   from the mean interval.
2. Predict the code as round((84 + 16) x 1 pC / Q16) - 84.
3. Measure the predicted code and its neighbour toward 1 pC, and keep the closer.

2.25 uA splits the OTA's gain-bandwidth term evenly between the ends of the range
(hyalinecharge/trim.py; the trim bench runs it on transistors at each corner).

Overload
--------

Above 5 uA the sequencer cannot keep up, out walks to its rail and injections then carry
more than their charge while the counts fall short. overload rises after 16 injection
decisions in a row with the comparator high, which happens from about 4.65 uA; at 4 uA the
longest such run is about 5. A burst above 5 uA that is shorter than 16 decisions (3.2 us)
is not flagged, and its charge beyond full scale is lost.

Noise
-----

ngspice has no periodic noise analysis, so the noise of the clocked converter is an
estimate from .noise in three stationary states of the extracted core (tb/noise.sp). Each
count samples the array twice, when S1 opens and when S2 opens, and the charge noise of one
count is C_array times the noise across the array at the two openings.

.. noise table: generated by doc/datasheet.py, do not edit by hand

.. end of noise table

Limits of this datasheet
------------------------

vcm, vchg, vth and the clock come from outside through the bench's source impedances; no
pad, ESD protection or second channel is part of the IP yet, and the stock analog pad of the
kit would leak far more than the 10 pA low end. Noise is an estimate, as above. The logic's
routed layout was checked by the router and the flow's antenna check, not by LVS.
