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
- 0.85 mW from both supplies at 4 uA, logic included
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

Figures of the whole CI run of commit fa67b1b (.ci/run in a clean clone with an empty HOME, as CI runs it). Each row gives its limit and the figures at each corner where
it is judged (a range where the row runs at several conditions or mismatch samples;
a blank where the row is not judged at that corner), what was simulated, and the
bench. The logic's and the flow's rows have no corner and stand under typical. Rows
marked (own) are the project's own, beyond the specification's table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 12 12 12 20

   * - row
     - limit
     - typical
     - slow_cold
     - fast_hot
     - simulated (bench)
   * - charge per count at 0.5 uA, code 16, typical (transistors)
     - 0.95 to 1.05 pC
     - 1.006
     - 
     - 
     - schematic, core extracted (convert)
   * - charge per count at 0.5 uA, code 16, inside the reach of the 5-bit trim (transistors)
     - 0.88 to 1.12 pC
     - 1.006
     - 1.095
     - 0.9165
     - schematic, core extracted (convert)
   * - charge per count at 0.5 uA with the code that the production trim picked at 27 C (transistors)
     - 0.98 to 1.02 pC
     - 0.9947
     - 0.9955
     - 0.9991
     - schematic, core extracted (trim)
   * - charge per count at 4 uA with the code that the production trim picked at 27 C (transistors)
     - 0.98 to 1.02 pC
     - 0.9994
     - 1.001
     - 1.003
     - schematic, core extracted (trim)
   * - charge per count at 4 uA against that at 0.5 uA (transistors)
     - -3 to 3 %
     - 0.4723
     - 0.5169
     - 0.4272
     - schematic, core extracted (convert)
   * - charge per count at 4 uA against that at 0.5 uA, every fixed-seed mismatch sample (transistors)
     - -3 to 3 %
     - 0.4605 to 0.4816
     - 
     - 
     - schematic, core extracted (convert)
   * - total current into the summing node held at 1.5 V, every switch off (extracted)
     - -10 to 10 fA
     - 
     - 
     - 7.391
     - extracted core (leak)
   * - stretch: total current into the summing node held at 1.5 V (extracted)
     - -1 to 1 fA (stretch)
     - 
     - 
     - 7.391
     - extracted core (leak)
   * - integrator loop phase margin with 9 to 65 pF of source capacitance (transistors)
     - at least 50 deg
     - 119.3 to 121
     - 117.1 to 118.2
     - 119.4 to 121.3
     - schematic, core extracted (loop)
   * - time from the start of a 10 us supply ramp until every bias current stays within 1% of its final value (transistors)
     - at most 20 us
     - 9.388
     - 9.324
     - 9.581
     - schematic (startup)
   * - power from both supplies at 4 uA input, over whole count cycles (transistors)
     - at most 2 mW
     - 0.8448
     - 
     - 
     - schematic, core extracted, logic at transistor level (power)
   * - largest \|error\| from 10 pA to 4 uA, 10 s window, extracted leakage and trimmed charge (model)
     - at most 5 %
     - 0.635
     - 0.597
     - 0.2831
     - model (model)
   * - stretch: largest \|error\| from 1 pA to 4 uA, 100 s window (model)
     - at most 5 % (stretch)
     - 0.636
     - 0.599
     - 0.2831
     - model (model)
   * - charge per count at 0.5 uA, model against transistors at the same corner and code
     - -2 to 2 %
     - -0.02933
     - -0.06136
     - -0.01889
     - model (model)
   * - failed checks of the self-checking bench around the model
     - at most 0
     - 0
     - 
     - 
     - RTL and gate level (logic)
   * - outputs that are X or Z after reset
     - at most 0
     - 0
     - 
     - 
     - RTL and gate level (logic)
   * - worst setup slack over the slow and fast corners, 5% derate
     - at least 0 ns
     - 7.814
     - 
     - 
     - routed layout (flow)
   * - worst hold slack over the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.125
     - 
     - 
     - routed layout (flow)
   * - router DRC violations and antenna violations of the routed sequencer
     - at most 0
     - 0
     - 
     - 
     - routed layout (flow)
   * - charge per count at 4 uA from the end of the reset hold, after a 10 us vdda ramp with Cs starting at 0 V, code 16, 9 and 65 pF (transistors, extracted core) (own)
     - 0.88 to 1.12 pC
     - 1.009 to 1.013
     - 
     - 
     - schematic, core extracted (powerup)
   * - counts at 0.5 uA closer than half the nominal interval, each a crossing injected twice (transistors) (own)
     - at most 0
     - 0
     - 0
     - 0
     - schematic, core extracted (convert)
   * - shortest interval between counts at 4 uA, in clock periods (transistors) (own)
     - at least 2 clocks
     - 2
     - 2
     - 2
     - schematic, core extracted (convert)
   * - current into the summing node held at 1.5 V, slow MOS taken to 55 C (extracted) (own)
     - -10 to 10 fA
     - 
     - 8.303
     - 
     - extracted core (leak)
   * - charge of one injection at code 0, in units of 10 fC, against 84 units (extracted core) (own)
     - 71.4 to 100.8 units
     - 84.41
     - 92.4
     - 76.76
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 0 adds to an injection, in units of 10 fC, against 1 unit (extracted core) (own)
     - 0.85 to 1.2 units
     - 1.022
     - 1.12
     - 0.9308
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 1 adds to an injection, in units of 10 fC, against 2 units (extracted core) (own)
     - 1.7 to 2.4 units
     - 2.031
     - 2.225
     - 1.849
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 2 adds to an injection, in units of 10 fC, against 4 units (extracted core) (own)
     - 3.4 to 4.8 units
     - 4.208
     - 4.598
     - 3.844
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 3 adds to an injection, in units of 10 fC, against 8 units (extracted core) (own)
     - 6.8 to 9.6 units
     - 8.077
     - 8.853
     - 7.348
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 4 adds to an injection, in units of 10 fC, against 16 units (extracted core) (own)
     - 13.6 to 19.2 units
     - 16.44
     - 18
     - 14.99
     - extracted core, schematic injector (inj_code)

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
high frequency, so the unity-gain frequency and the margin hardly move with Cs. The flat
gain below a few kHz comes from the bench's 1 GH path across Cf, which gives the operating
point a DC path and is open over the loop's crossing.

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

hc_logic routed by the kit's stock OpenROAD flow (flow/config.mk) in the named CI run:
1,073 cells, 124 of them flops, on a 205 um die at 62 % utilisation.

Trim
----

The charge per count goes as 84 + code, in steps of about 1 %, from -16 % to +15 % of the
nominal code 16. A part is trimmed with its chamber's capacitance on iin, since the
injection residual depends on it:

1. Run the converter at 27 C with 2.25 uA and code 16, and take the charge per count Q16
   from the mean interval.
2. Predict the code as round((84 + 16) x 1 pC / Q16) - 84.
3. Measure the predicted code and, where it could come closer, its neighbour toward 1 pC,
   and keep the closer. The neighbour can be left out when, with each measurement 0.25 %
   off in the worst direction, it would still lie further from 1 pC than the predicted
   code (within about 0.25 % of 1 pC, one run fewer).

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

Estimates of the `make noise` run of the decks and core of commit fa67b1b (typical, 65 pF, extracted core):

.. list-table::
   :header-rows: 1

   * - quantity
     - estimate
   * - noise across the array when S1 opens (recharge)
     - 67 uV rms (kT/C of 1.15 pF: 60 uV)
   * - noise across the array when S2 opens (inject)
     - 87 uV rms
   * - charge noise of one count
     - 127 aC rms, 0.0127 % of 1 pC
   * - relative noise of a window of N counts
     - 1.27e-04 / sqrt(N): 1.3e-05 at 10 pA over 10 s
   * - summing node while integrating (moves only when a count falls)
     - 289 uV rms

The charge noise is far below the quantisation of one count in a window, so the
converter's resolution is set by counting, not by noise.

.. end of noise table

Limits of this datasheet
------------------------

vcm, vchg, vth and the clock come from outside through the bench's source impedances; no
pad, ESD protection or second channel is part of the IP yet, and the stock analog pad of the
kit would leak far more than the 10 pA low end. Noise is an estimate, as above. The logic's
routed layout was checked by the router and the flow's antenna check in CI; the kit's
KLayout DRC (without density and extra rules) was run on it once by hand with no error, and
no LVS was run. The power figure leaves out the external clock driver's charge into the
logic's 124 clock pins (7 uW at typical, printed by the power bench as p_clock_pin_mw),
since the clock comes from outside, and its logic part runs a window end every five
clocks, far more often than any real use.
