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
- 10 pA to 4 uA within 1.0 % over 10 s windows at the decade currents simulated (model);
  between them a window can read one count more, so the error is bounded by one count
  (1 % at 10 pA over 10 s) plus the trimmed charge's error. Under 10 fA of summing-node
  leakage at 55 C (extracted). Both hold for the IP's own iin node only: no pad or ESD
  protection is part of the IP, and the kit's analog pad (sg13g2_IOPadAnalog) leaks
  336 pA at 27 C and 498 to 670 pA at 55 C in the kit's models. The low end therefore
  needs an input connection that leaks under about 0.1 pA (1 % of 10 pA).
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

Operating conditions
--------------------

Every figure of this datasheet is simulated inside these conditions. The three corners of
the electrical table take the process, supplies and temperature to their ends together
(slow_cold: ss, 3.0 V, 1.08 V, -15 C; fast_hot: ff, 3.6 V, 1.32 V, 55 C).

.. list-table::
   :header-rows: 1

   * - condition
     - min
     - typ
     - max
     - note
   * - vdda
     - 3.0 V
     - 3.3 V
     - 3.6 V
     - see the note under the ratings below
   * - vddd
     - 1.08 V
     - 1.2 V
     - 1.32 V
     - the standard cells' slow and fast library corners
   * - temperature
     - -15 C
     - 27 C
     - 55 C
     -
   * - clock
     -
     - 10 MHz
     -
     - 50 % duty cycle as simulated; both edges sample the comparator
   * - chamber current drawn out of iin
     - 10 pA
     -
     - 4 uA
     - full scale 5 uA; see Overload
   * - source capacitance on iin (Cs)
     - 9 pF
     - 65 pF
     - 65 pF
     - the loop's margin is simulated from 9 to 65 pF
   * - vcm, vchg, vth
     -
     - 1.5, 2.5, 2.0 V
     -
     - see "What the chip must supply"
   * - digital inputs
     - 0 V
     -
     - vddd
     - clk, rst_n, isolate, trim[4:0], window_len[31:0]

Absolute maximum ratings
------------------------

The kit's documents give the devices' rated voltages and breakdowns, not a lifetime at
any other voltage, so the IP is rated no further than the limits below. None of them has
been simulated for wear-out.

.. list-table::
   :header-rows: 1

   * - quantity
     - limit
     - from the kit
   * - vdda to vss
     - 3.6 V
     - SG13G2 Process Specification (Rev. 1.2), sections 2.4 and 2.5: hv MOS gate voltage
       3.3 V maximum at 27 C; drain breakdown BVDSS at least 5.3 V (hv nMOS) and -5.3 V
       (hv pMOS)
   * - vddd to vss
     - 1.32 V operating, 1.65 V never to be exceeded
     - the same, sections 2.1 and 2.2: core MOS gate voltage up to 1.65 V at 125 C,
       BVDSS at least 2.0 V; the kit's standard-cell library is characterised at 1.08 to
       1.32 V and at 1.35 to 1.65 V
   * - iin, vcm, vchg, vth
     - vss to vdda
     - they reach hv diffusions and hv gates only, with no clamp; below vss the n+
       diffusions on iin and sum conduct into the substrate (junction breakdown
       BVNPWhv 12 V, section 2.4)
   * - digital inputs
     - vss to vddd
     - core gates of the standard cells
   * - cap_cmim (Cf, the array, Cc)
     - far above any node
     - section 2.12: BVMIM at least 15 V
   * - rppd (bias)
     - about 10 uA in a 1 um wide resistor
     - section 2.8: 1.2 mA a um of width for 11 years at 105 C
   * - ESD
     - none
     - the IP has no ESD protection and no ESD level was simulated

Note that the process specification rates the hv gate at 3.3 V, while the specification
of this IP runs vdda up to 3.6 V. From 3.3 to 3.6 V the hv devices whose gate swings the
whole vdda (the up-shifters' latches and the injector's and switches' drivers) see more
than the rated gate voltage. Every corner here simulates that range, but the kit's
documents give no lifetime there.

At every supply, 3.3 V and below too, the outputs of the delay inverters in hc_drive and
hc_injector (long, narrow devices that hold their outputs weakly) are kicked past the rails
on each edge, since the fast stages that they drive couple their own edges back into them
through the gate's capacitance to the channel and the drain. For that moment the gates that
these outputs drive see more than the rated gate voltage, and the drain junctions of the
inverters' devices are forward-biased. hc_injector does this on every count, hc_drive on
each change of mode. The converter counts correctly through it, but no lifetime was
simulated for this stress, and the project's checks rate each gate by its supply's value
without comparing internal nodes with the rails.

Power-up, reset and clock
-------------------------

vdda and vddd may come up in either order. The references vcm, vchg and vth must be
within their tolerances, and the clock must run, before rst_n rises. rst_n low takes the
converter into reset at once, with or without a clock (the sequencer's flops reset
asynchronously). Its release is synchronised in two clocks, and the converter then stays
in reset for 24 more clocks (2.4 us), while Sp settles Cs to vcm, before integrate begins
and the first window starts. The release therefore needs the clock running for at least
26 clocks after rst_n rises, and rst_n must be held low until vdda, vddd and the
references are within their ranges. In the power-up benches rst_n rises 2 us after vdda
has finished a 10 us ramp from 0 V; the bias settles within 9.4 to 9.6 us of the start of
such a ramp (startup row).

The powerup bench (tb/powerup.sp) ramps vdda from 0 V over 10 us with 4 uA drawn from
iin throughout and Cs starting at 0 V, releases rst_n at 12 us and measures the charge per
count at 4 uA from the end of the reset hold, so that any charge left on Cs at the release
shows in the figure. The cases in CI are rows of the project's own, judged like
powerup_count (0.88 to 1.12 pC), with code 16 untrimmed. The figures of the CI rows come
from single `signoff sim` runs of the powerup bench on the present decks (schematic with
the extracted core); the electrical table gives those of the last whole CI run.

.. list-table::
   :header-rows: 1

   * - case
     - corner and Cs
     - charge per count at 4 uA (counts)
     - run
   * - vddd up from the start, vdda ramping
     - typical, 9 and 65 pF
     - 1.0090 and 1.0132 pC (49 each)
     - powerup_count
   * - the same
     - fast_hot, 9 pF
     - 0.9195 pC (54)
     - powerup_fast_hot
   * - vddd rising from 0 V at 10 us over 1 us, after vdda's ramp
     - slow_cold, 65 pF
     - 1.1052 pC (45)
     - powerup_slow_cold_vddd_late
   * - vddd up from the start
     - slow_cold, 65 pF
     - 1.1052 pC (45)
     - outside CI, `signoff sim` of the powerup bench
   * - vddd rising at 10 us
     - typical, 65 pF; fast_hot, 9 pF
     - 1.0132 pC (49); 0.9195 pC (54)
     - outside CI, the same

The two orders gave the same figure within 2e-6 pC at every corner where both were run,
so CI runs the second order once, at slow_cold, where vddd is lowest and the up-shifters
are slowest. The slow_cold case takes 65 pF, since there the MIM unit is large
(1.095 pC at code 16 and 0.5 uA) and the figure sits nearest the upper limit, and 65 pF
holds the most charge at the release and settles slowest through Sp. The fast_hot case
takes 9 pF, since there the unit is small (0.917 pC) and 9 pF gave the lower of the two
typical figures. With vddd at 0 V the up-shifters hold no defined state, so the switches
and the injector may do anything while vdda rises; the reset hold then has to leave a
clean start. The sequencer is co-simulated as logic and runs throughout; its behaviour
without vddd, which rst_n low covers, is not simulated.

What the chip must supply
-------------------------

vcm, vchg, vth and the clock come from the chip around the IP. The charge per count goes as
V_ref = vchg - vcm, and the reading as the clock's period, so their errors enter the
reading directly. A static error in V_ref is trimmed out at 27 C; what moves after the trim
is not.

.. list-table::
   :header-rows: 1

   * - input
     - value and tolerance
     - effect of an error
     - current
     - source
   * - V_ref = vchg - vcm
     - 1.000 V; drift after trim under 1 mV for 0.1 %
     - charge per count +0.1 % a mV
     - vchg sources the chamber's current on average (4.38 uA at 4 uA); each count draws
       its 1 pC within the inject clock, up to 0.35 mA from the pin's decoupling
     - R under 500 ohm at any decoupling, or R x C_dec well under one clock (about 30 ns)
   * - vcm
     - 1.5 V; drift within a window under 1.5 mV for 0.1 % at 10 pA over 10 s, and
       under 0.15 mV at 100 fA over 100 s
     - besides V_ref, a drift of vcm within a window moves (Cf + Cs) x delta vcm, 67 fC a
       mV at 65 pF: about 0.7 % a mV of a window of 100 fA over 100 s (10 pC), 0.067 % a
       mV of 10 pA over 10 s
     - in integrate only the parasitics' share, C_par x V_ref a count (0.41 uA out of
       the IP at 4 uA); in reset and isolate the chamber's current through Sp (0.50 uA
       at 0.5 uA)
     - as vchg; S1 and the plates' switches must take vcm from one point
   * - vth
     - 2.0 V +- 50 mV
     - moves where out turns; none on the charge to first order (not simulated). out
       peaks at 2.5 V at 4 uA against the OTA's 2.7 V at vdda = 3.0 V
     - a comparator gate only
     - any decoupled source
   * - clk
     - 10 MHz, 50 % duty cycle
     - the reading is N x Q / (window_len x T_clk): a frequency error of 100 ppm reads
       0.01 %
     - a standard-cell load (124 clock pins, 7 uW at typical)
     - any 1.2 V clock

The source resistance R matters because each count's charge comes from the reference's
decoupling. With a large C_dec (R x C_dec well over the 250 ns between counts at 4 uA) the
plates see vchg at its mean, V_ref - I R, so the charge moves by I R / V_ref with the
chamber current: 0.175 % from 0.5 to 4 uA at 500 ohm, and 0.09 % from the trim current
2.25 uA to 4 uA. With a small C_dec the plates see the settled value only if R x C_dec is
well under a clock. A larger decoupling does not help against R: in the estimate of the
design review ("Review of the timed windows, the supply requirements and the order of
later work", id T3), 1 kohm moved the charge by -0.035 % from 2.25 to 4 uA with 100 pF,
but by -0.16 % with 1 nF and -0.15 % with 100 nF, while 100 ohm stayed within 0.04 % with
any C_dec.

The row reference_step runs the converter at typical (reference bench, tb/convert.sp
with r_ref = 500 ohm and c_ref = 300 pF on each of vcm, vchg and vth in place of the
benches' 50 ohm and 100 nF) and holds the reference that the plates take, vchg - vcm as
inj falls, at 4 uA against 0.5 uA within +-0.2 %, the I R bound above. Its run stops at
18 us, with the step to 4 uA at 14 us: a few counts at 0.5 uA and a dozen at 4 uA, enough
for the reference but not for a charge per count. The whole convert deck with the same
reference (`signoff sim signoff/hyalinecharge.toml convert_ref --corner typical --at
r_ref=500 --at c_ref=300p --at probe=1`, schematic with the extracted core) gave the
figures below; the short run read -0.056 % against its -0.057 %. In the whole run
the plates took 2.20 mV less than the source's 1.000 V at 0.5 uA and
2.76 mV less at 4 uA, -0.057 % from 0.5 to 4 uA. Most of the 2.2 mV is each count's own
dip (1 pC on 300 pF, 3.3 mV, partly restored through 500 ohm by the end of the inject
clock), which is the same at every rate and is trimmed out. The charge per count read
1.0036 pC at 0.5 uA and 1.0077 pC at 4 uA, 0.41 % apart against 0.47 % with the board's
reference in the CI run of fa67b1b. The same run gives the currents of the table: vchg
delivers 4.38 uA on average at 4 uA, above the chamber's 4 uA by what charges the left
plates' parasitics from vcm to vchg at each count, and vcm takes that back (0.41 uA out of
the IP). The peaks are 0.35 mA (vchg) and 0.18 mA (vcm) from the pins' decoupling within
each inject clock.

With a larger decoupling the plates move toward the full I R (`make reference-sweep`,
typical, 2 nF, so that R x C_dec of 1 and 2 us spans several counts and still settles
within the run):

.. list-table:: Reference through R with 2 nF on chip (typical, `make reference-sweep`)
   :header-rows: 1

   * - R
     - vchg - vcm at the plates, 0.5 uA and 4 uA
     - 4 uA against 0.5 uA
     - charge per count, 0.5 uA and 4 uA
     - against the row's +-0.2 %
   * - 500 ohm
     - 0.65 and 2.44 mV low
     - -0.179 %
     - 1.0052 and 1.0081 pC
     - met
   * - 1 kohm
     - 1.43 and 4.47 mV low
     - -0.305 %
     - 1.0044 and 1.0061 pC
     - missed, as the bound predicts

So 500 ohm reaches the stated bound's -0.175 %, and 1 kohm breaks it (-0.35 % when
settled; its 2 us settled only in part within the 12 us at 4 uA). A run with 100 nF would
need far more than the bench's 42.5 us to settle and was not used.

Electrical characteristics
--------------------------

The leakage rows hold the summing node at 1.5 V in the integrate state (Sin closed; Sp,
the T-switch and S2 open) and give the current positive as charge taken from the node,
the direction of the chamber's current, so a positive leakage reads as chamber current.

.. electrical table: generated by doc/datasheet.py, do not edit by hand

Figures of the whole CI run of commit 8ca93df (.ci/run in a clean clone with an empty HOME, as CI runs it). Each row gives its limit and the figures at each corner where
it is judged (a range where the row runs at several conditions or mismatch samples;
a blank where the row is not judged at that corner), what was simulated, and the
bench. The logic's and the flow's rows have no corner and stand under typical. Rows
marked (own) are the project's own, beyond the specification's table. The column
met says whether every figure of the row lies within its limit; a stretch row
gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 28 13 11 11 11 8 18

   * - row
     - limit
     - typical
     - slow_cold
     - fast_hot
     - met
     - simulated (bench)
   * - charge per count at 0.5 uA, code 16, typical (transistors)
     - 0.95 to 1.05 pC
     - 1.006
     - 
     - 
     - yes
     - schematic, core extracted (convert)
   * - charge per count at 0.5 uA, code 16, inside the reach of the 5-bit trim (transistors)
     - 0.88 to 1.12 pC
     - 1.006
     - 1.095
     - 0.9165
     - yes
     - schematic, core extracted (convert)
   * - charge per count at 0.5 uA with the code that the production trim picked at 27 C (transistors)
     - 0.98 to 1.02 pC
     - 0.9947
     - 0.9955
     - 0.9991
     - yes
     - schematic, core extracted (trim)
   * - charge per count at 4 uA with the code that the production trim picked at 27 C (transistors)
     - 0.98 to 1.02 pC
     - 0.9994
     - 1.001
     - 1.003
     - yes
     - schematic, core extracted (trim)
   * - charge per count at 4 uA against that at 0.5 uA (transistors)
     - -3 to 3 %
     - 0.4723
     - 0.5169
     - 0.4272
     - yes
     - schematic, core extracted (convert)
   * - charge per count at 4 uA against that at 0.5 uA, every fixed-seed mismatch sample (transistors)
     - -3 to 3 %
     - 0.4605 to 0.4816
     - 
     - 
     - yes
     - schematic, core extracted (convert)
   * - total current into the summing node held at 1.5 V in the integrate state (Sin closed; Sp, the T-switch and S2 open), positive as charge taken from the node (extracted)
     - -10 to 10 fA
     - 
     - 
     - 7.391
     - yes
     - extracted core (leak)
   * - stretch: total current into the summing node held at 1.5 V in the integrate state, positive as charge taken from the node (extracted)
     - -1 to 1 fA (stretch)
     - 
     - 
     - 7.391
     - no
     - extracted core (leak)
   * - integrator loop phase margin with 9 to 65 pF of source capacitance (transistors)
     - at least 50 deg
     - 119.3 to 121
     - 117.1 to 118.2
     - 119.4 to 121.3
     - yes
     - schematic, core extracted (loop)
   * - time from the start of a 10 us supply ramp until every bias current stays within 1% of its final value (transistors)
     - at most 20 us
     - 9.388
     - 9.324
     - 9.581
     - yes
     - schematic (startup)
   * - power from both supplies at 4 uA input, over whole count cycles (transistors)
     - at most 2 mW
     - 0.852
     - 
     - 
     - yes
     - schematic, core extracted, logic at transistor level (power)
   * - largest \|error\| from 10 pA to 4 uA, 10 s window, extracted leakage and trimmed charge (model)
     - at most 5 %
     - 1
     - 1
     - 1
     - yes
     - model (model)
   * - stretch: largest \|error\| from 1 pA to 4 uA, 100 s window (model)
     - at most 5 % (stretch)
     - 1
     - 1
     - 1
     - yes
     - model (model)
   * - charge per count at 0.5 uA, model against transistors at the same corner and code
     - -2 to 2 %
     - -0.03253
     - -0.06451
     - -0.02015
     - yes
     - model (model)
   * - failed checks of the self-checking bench around the model
     - at most 0
     - 0
     - 
     - 
     - yes
     - RTL and gate level (logic)
   * - outputs that are X or Z after reset
     - at most 0
     - 0
     - 
     - 
     - yes
     - RTL and gate level (logic)
   * - worst setup slack over the slow and fast corners, 5% derate
     - at least 0 ns
     - 7.814
     - 
     - 
     - yes
     - routed layout (flow)
   * - worst hold slack over the slow and fast corners, 5% derate
     - at least 0 ns
     - 0.125
     - 
     - 
     - yes
     - routed layout (flow)
   * - router DRC violations and antenna violations of the routed sequencer
     - at most 0
     - 0
     - 
     - 
     - yes
     - routed layout (flow)
   * - vchg - vcm as the plates leave vchg at 4 uA against 0.5 uA, references through 500 ohm with 300 pF on chip (transistors, extracted core) (own)
     - -0.2 to 0.2 %
     - -0.05568
     - 
     - 
     - yes
     - schematic, core extracted (reference)
   * - charge per count at 4 uA from the end of the reset hold, after a 10 us vdda ramp with Cs starting at 0 V, code 16, 9 and 65 pF (transistors, extracted core) (own)
     - 0.88 to 1.12 pC
     - 1.009 to 1.013
     - 
     - 
     - yes
     - schematic, core extracted (powerup)
   * - charge per count at 4 uA from the end of the reset hold when vddd rises from 0 V at 10 us, after vdda's ramp, slow_cold, 65 pF (transistors, extracted core) (own)
     - 0.88 to 1.12 pC
     - 
     - 1.105
     - 
     - yes
     - schematic, core extracted (powerup)
   * - charge per count at 4 uA from the end of the reset hold after power-up, fast_hot, 9 pF (transistors, extracted core) (own)
     - 0.88 to 1.12 pC
     - 
     - 
     - 0.9195
     - yes
     - schematic, core extracted (powerup)
   * - counts at 0.5 uA closer than half the nominal interval, each a crossing injected twice (transistors) (own)
     - at most 0
     - 0
     - 0
     - 0
     - yes
     - schematic, core extracted (convert)
   * - shortest interval between counts at 4 uA, in clock periods (transistors) (own)
     - at least 2 clocks
     - 2
     - 2
     - 2
     - yes
     - schematic, core extracted (convert)
   * - current into the summing node held at 1.5 V in the integrate state, slow MOS taken to 55 C, positive as charge taken from the node (extracted) (own)
     - -10 to 10 fA
     - 
     - 8.303
     - 
     - yes
     - extracted core (leak)
   * - charge of one injection at code 0, in units of 10 fC, against 84 units (extracted core) (own)
     - 71.4 to 100.8 units
     - 84.41
     - 92.4
     - 76.76
     - yes
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 0 adds to an injection, in units of 10 fC, against 1 unit (extracted core) (own)
     - 0.85 to 1.2 units
     - 1.022
     - 1.12
     - 0.9308
     - yes
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 1 adds to an injection, in units of 10 fC, against 2 units (extracted core) (own)
     - 1.7 to 2.4 units
     - 2.031
     - 2.225
     - 1.849
     - yes
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 2 adds to an injection, in units of 10 fC, against 4 units (extracted core) (own)
     - 3.4 to 4.8 units
     - 4.208
     - 4.598
     - 3.844
     - yes
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 3 adds to an injection, in units of 10 fC, against 8 units (extracted core) (own)
     - 6.8 to 9.6 units
     - 8.077
     - 8.853
     - 7.348
     - yes
     - extracted core, schematic injector (inj_code)
   * - charge that trim bit 4 adds to an injection, in units of 10 fC, against 16 units (extracted core) (own)
     - 13.6 to 19.2 units
     - 16.44
     - 18
     - 14.99
     - yes
     - extracted core, schematic injector (inj_code)
   * - charge per count at 4 uA, model against transistors at the same corner and code (convert deck, at least 40 counts) (own)
     - -2 to 2 %
     - -0.03879
     - -0.07576
     - -0.02805
     - yes
     - model (model)
   * - largest \|error\| from 10 pA to 10 nA, 10 s windows, trimmed model with the summing node's larger leakage at 55 C, slow or fast MOS (model, extracted leakage) (own)
     - at most 5 %
     - 
     - 
     - 1
     - yes
     - model (model_low)

.. end of electrical table

Characterisation outside CI
---------------------------

These runs are too long for CI. Each is a make target that runs `signoff sim` into its own
folder under build/long, on the schematic with the extracted core and the sequencer
co-simulated, at most two simulations at once. They were made once, on the decks and core
of commit 31bdb07, with the machine shared with other simulations. The 0.5 uA runs stop at
the current step (t_stop = 29.5 us, at least 10 counts); their figures use the same measurement
as the convert bench.

.. list-table:: Charge per count against Cs, typical, code 16 (`make cs-sweep`)
   :header-rows: 1

   * - Cs
     - 0.5 uA
     - 4 uA
     - 4 uA against 0.5 uA
   * - 9 pF
     - 1.0052 pC
     - 1.0109 pC
     - 0.57 %
   * - 22 pF
     - 1.0047 pC
     - 1.0102 pC
     - 0.55 %
   * - 65 pF
     - 1.0057 pC
     - 1.0104 pC
     - 0.47 %

From 9 to 65 pF the charge moves by 0.1 % at most at either current, far less than the
0.7 % that a single-pole estimate of the injection residual gave in the design, and the step
from 0.5 to 4 uA falls from 0.57 to 0.47 %. The 65 pF run, with the probe trace saved,
repeats the CI run of fa67b1b to all printed digits (1.0057 pC, 0.4723 %). A part is
trimmed with its chamber's capacitance on iin (see Trim), so only the difference between
the trim's Cs and the chamber's enters its error.

.. list-table:: Trimmed charge per count against temperature, typical process, code 15, 0.5 uA (`make drift`)
   :header-rows: 1

   * - temperature
     - charge per count
     - against 27 C
   * - -15 C
     - 0.99426 pC
     - -0.040 %
   * - 27 C
     - 0.99466 pC
     -
   * - 55 C
     - 0.99489 pC
     - +0.023 %

The 27 C run repeats the trim bench's figure at typical (0.9947 pC at code 15). The
drift is that of the whole converter with the typical models at both ends of the
temperature range: the MIM capacitance's 3.6 ppm/K (process specification, section 2.12),
the switches' charge and the OTA's gain-bandwidth together.

.. list-table:: Supply sensitivity, typical, 27 C, code 15, 0.5 uA (`make supply`)
   :header-rows: 1

   * - supply
     - charge per count
     - against nominal
   * - nominal (vdda 3.3 V, vddd 1.2 V)
     - 0.99466 pC
     -
   * - vdda 3.0 V
     - 0.99508 pC
     - +0.042 %
   * - vdda 3.6 V
     - 0.99433 pC
     - -0.033 %
   * - vddd 1.08 V
     - 0.99466 pC
     - 0.000 %
   * - vddd 1.32 V
     - 0.99465 pC
     - -0.001 %

vdda's power at 0.5 uA in the same runs: 0.731 mW at 3.0 V, 0.824 mW at 3.3 V and 0.925 mW
at 3.6 V. In the analog part vddd reaches only the level shifters, so it moves the charge
by nothing measurable.

.. list-table:: Power of each supply, typical, code 16, 65 pF (probe trace of `make cs-sweep`)
   :header-rows: 1

   * - supply
     - at 0.5 uA
     - at 4 uA
   * - vdda
     - 0.824 mW
     - 0.809 mW
   * - vddd, level shifters and the kit buffers only
     - 0.04 uW
     - 0.32 uW

The convert bench runs the sequencer as co-simulated logic, so the vddd figure above holds
only the level shifters and the four kit buffers that stand in for the logic's outputs,
not the logic itself. The power bench, with the logic at transistor level, gives 0.810 mW
from vdda and 0.042 mW from vddd at 4 uA, 0.852 mW in all, in the whole CI run of commit
8ca93df (the logic's 124 clock pins included, the routed block's clock tree and hold
buffers left out, about 0.034 mW more by the flow bench's estimate).

.. list-table:: Other figures at typical
   :header-rows: 1

   * - figure
     - value
     - run
   * - summing-node leakage in the integrate state, 27 C, positive as charge taken from
       the node
     - 2.76 fA
     - `make leak-typical`, extracted core
   * - the same with the typical process at 55 C
     - 7.71 fA
     - the same run, at the leakage_slow_hot row's temperature
   * - iin against vcm while integrating, 0.5 uA and 4 uA
     - -1.5 mV and -12.2 mV
     - `make cs-sweep`, 65 pF
   * - mean current into vchg, 0.5 uA and 4 uA
     - 0.55 uA and 4.43 uA
     - the same
   * - mean current into vcm while integrating, 0.5 uA and 4 uA
     - -0.054 uA and -0.42 uA (out of the IP)
     - the same
   * - current into vcm in reset, 0.5 uA drawn from iin
     - 0.50 uA
     - the same
   * - peak current of the vchg and vcm pins
     - 0.35 mA and 0.18 mA
     - the same

iin sits below vcm by the chamber's current through Sin's on-resistance (about 3 kohm), so
a chamber whose bias is referred to vcm sees 12 mV less at 4 uA. The OTA's input offset
(30 uV at typical in the model bench's parameters) adds to it.

Error budget of the trimmed charge
----------------------------------

The specification holds the trimmed charge per count within +-2 % at 0.5 and 4 uA at every
corner. The terms below add up its error for a part trimmed at 27 C with its own chamber on
iin and run inside the operating conditions, each with the run that sizes it.

.. list-table::
   :header-rows: 1

   * - term
     - size
     - from
   * - trim rounding
     - +-0.55 % (half a code, 1.1 % at cap wcs); the trim runs left -0.53, -0.45 and -0.09 %
       at 0.5 uA
     - trim rows, CI runs of fa67b1b and 8ca93df (the same figures)
   * - charge against current (the OTA's gain-bandwidth term)
     - +-0.24 %: 4 uA reads 0.43 to 0.52 % above 0.5 uA, and the trim at 2.25 uA splits it
     - charge_step rows
   * - Cs between the trim and use
     - none with the chamber's own Cs on iin during the trim; within 0.1 % (-0.05 % at
       0.5 uA, +0.05 % at 4 uA) if a part trimmed at 65 pF ran with 9 pF
     - `make cs-sweep`
   * - temperature, -15 to 55 C after the trim at 27 C
     - -0.040 to +0.023 % at the typical process (0.5 uA)
     - `make drift`
   * - supplies within their ranges
     - -0.033 to +0.042 % (vdda); vddd none within 0.001 %
     - `make supply`
   * - V_ref drift after the trim
     - +-0.1 % for +-1 mV
     - What the chip must supply
   * - reference source resistance, 500 ohm
     - 0.09 % from 2.25 to 4 uA
     - reference_step
   * - clock frequency
     - 0.01 % for 100 ppm
     - What the chip must supply
   * - charge noise
     - 0.013 % rms a count, less over a window
     - `make noise`
   * - sum of the magnitudes
     - 1.2 % (0.55 + 0.24 + 0.1 + 0.04 + 0.04 + 0.1 + 0.09 + 0.01 + 0.01)
     - against +-2 %

The trimmed rows of the electrical table measure the first two terms and the corners'
drift together at 0.5 and 4 uA on transistors (0.9947 to 1.0031 pC at the three corners).

Transfer curve and linearity
----------------------------

.. figure:: linearity.png

The count-derived current against the true current from 1 pA to 4 uA, from the
real-number model with the trimmed code and the extracted leakage, over 10 s windows
(circles) and 100 s windows from 1 pA to 10 nA (open squares). The error at low currents
is mostly the trim's residual, with quantisation below 100 pA. At high currents the gain-bandwidth of the OTA
adds charge to each count. The model reads the decade currents and 0.5, 2 and 4 uA only; a
window reads the floor or the ceiling of (I + I_leak) T / Q counts, so between those
currents the error can be one count plus the trimmed charge's error.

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

Overload and behaviour out of range
-----------------------------------

The sequencer injects at most once every two clocks, so full scale is 5 uA. Up to it the
reading stays linear: out turns higher, and the comparator stays high for longer runs of
injections. From 5 uA on the counts stop at one every two clocks, out walks to its rail,
and the summing node sags by the charge not yet counted. That charge is counted once the
current falls again, unless the node sags so far that the injections start to carry more
than their charge (the array's right plate meets sum below vcm), which is lost.

overload rises at the 16th injection decision in a row taken with the comparator high and
falls with the comparator, and window_overload marks every window in which it was high.

The figures below are from the real-number model (`make overload-sweep`,
hyalinecharge/overload.py: the built model with the parameters that the model bench wrote
at typical from its block runs on the extracted core, tests/cases/model_bench_typical.params,
code 15, 65 pF unless given). Steady currents
are read over the second and third of three 200 us windows, against the reading at 4 uA.

.. list-table:: Steady currents (model, typical, 65 pF)
   :header-rows: 1

   * - current
     - counts in 200 us
     - reading against 4 uA
     - longest run of injections two clocks apart
     - overload
   * - 4.0 uA
     - 801, 800
     - 0
     - 3
     - never
   * - 4.5 uA
     - 900, 901
     - -0.01 %
     - 5
     - never
   * - 4.65 uA
     - 930, 930
     - -0.06 %
     - 7
     - never
   * - 4.8 uA
     - 960, 960
     - -0.06 %
     - 12
     - never
   * - 4.9 uA
     - 979, 980
     - -0.11 %
     - 25
     - raised, both windows flagged
   * - 5.0 uA
     - 999, 1000
     - -0.11 %
     - 1296
     - raised
   * - 5.2 uA
     - 1000, 1000
     - -3.9 %
     - every decision
     - raised
   * - 6.0 uA
     - 1000, 1000
     - -16.7 %
     - every decision
     - raised

So in the model the flag first rises between 4.8 and 4.9 uA, and every window it marks up
to 5 uA still reads within 0.2 %. A flagged window above 5 uA reads 5 uA.

After 6 uA until 60 us and then 2 uA (windows of 50 us), overload was last high 4.6 us
after the step, and the counts ran at the 2 uA rate from 4.9 us after it. The windows read
249, 135, 100 and 101 counts against 100 each at 2 uA throughout: the first two windows
together hold 384 counts against the 6 uA and 2 uA charge of about 427 pC, so about 43
counts were lost to the sag while out sat at its rail.

A burst is flagged when the comparator stays high for 16 decisions, and it stays high
until the burst's excess over 5 uA has been counted, so the flag depends on the burst's
charge more than on its length. On a 1 uA current:

.. list-table:: Bursts on 1 uA (model, typical, two windows of 100 us)
   :header-rows: 1

   * - burst
     - 65 pF: flagged, counts lost
     - 9 pF: flagged, counts lost
   * - 6 uA for 1 us
     - no, 0
     - no, 0
   * - 6 uA for 2 us
     - no, 0
     - no, 0
   * - 6 uA for 3 us
     - yes, 0
     - yes, 0
   * - 6 uA for 6 us
     - yes, 0
     - yes, 1
   * - 10 uA for 1 us
     - no, 0
     - no, 0
   * - 10 uA for 2 us
     - yes, 0
     - yes, 2
   * - 10 uA for 4 us
     - yes, 4
     - yes, 11
   * - 10 uA for 6 us
     - yes, 9
     - yes, 20

An unflagged burst lost no count in these runs, because its charge beyond full scale stays
on Cf and Cs and is counted afterwards; the loss comes with a deep sag, sooner with a small
Cs. The counts lost are within one count of quantisation. The model interpolates the
injection residual between its runs at 9 and 65 pF, and clamps sum at -0.6 V, where the junctions on it conduct
(see "What the model leaves out" in the design notes).

.. list-table:: Behaviour out of range
   :header-rows: 1

   * - condition
     - what happens
     - from
   * - current above 5 uA
     - one count every two clocks; overload and window_overload high; the reading is
       5 uA and the excess is counted after the overload, less what a deep sag loses
     - model, above
   * - current into iin (positive)
     - no counts; out goes to its lower rail and sum rises with the charge taken in. The
       charge must be made up before counts resume: -1 uA for 50 us and then 1 uA gave 5
       counts in the first 100 us window against 100. In the model sum is not bounded
       upward (4.4 V after 100 us at -1 uA), which the circuit would not follow; a reset
       clears the state
     - model, `make overload-sweep`; circuit behaviour above the OTA's range not simulated
   * - clock stopped
     - the sequencer stops where it is. Stopped in integrate, the chamber's charge goes on
       into Cf and Cs and out walks to its rail; stopped in an inject clock, the plates
       stay at vchg and S2 stays closed. No window ends. rst_n low resets the logic at
       once without a clock, and the release then needs 26 running clocks
     - rtl/hc_sequencer.sv and rtl/hc_window.sv; not simulated
   * - window_len = 0
     - the converter runs, and the window counter starts no window and gives no result
       until the next restart (a reset or an isolate change) with a window_len above 0;
       a new window_len is taken only when a window starts
     - logic bench case window_len_zero and the window counter's test
   * - isolate while a window runs
     - the window is discarded, and the converter passes through a reset hold
     - Modes above

Noise
-----

ngspice has no periodic noise analysis, so the noise of the clocked converter is an
estimate from .noise in three stationary states of the extracted core (tb/noise.sp). Each
count samples the array twice, when S1 opens and when S2 opens, and the charge noise of one
count is C_array times the noise across the array at the two openings.

.. noise table: generated by doc/datasheet.py, do not edit by hand

Estimates of the `make noise` run of the decks and core of commit ad203b4 (typical, 65 pF, extracted core):

.. list-table::
   :header-rows: 1

   * - quantity
     - estimate
   * - noise across the array when S1 opens (recharge)
     - 67 uV rms (kT/C of 1.15 pF: 60 uV)
   * - noise across the array when S2 opens (inject)
     - 87 uV rms
   * - charge noise of one count
     - 126.7 aC rms, 0.0127 % of 1 pC
   * - relative noise of a window of N counts
     - 1.27e-04 / sqrt(N): 1.3e-05 at 10 pA over 10 s
   * - summing node while integrating (moves only when a count falls)
     - 289 uV rms

The charge noise is far below the quantisation of one count in a window, so the
converter's resolution is set by counting, not by noise.

.. end of noise table

Limits of this datasheet
------------------------

No pad, ESD protection or second channel is part of the IP yet, and the stock analog pad of
the kit would leak far more than the 10 pA low end (see Features). The benches feed vcm,
vchg and vth through 50 ohm with 100 nF, except the reference_step row, which uses 500 ohm
with 300 pF; no run has a reference ramping at power-up. Only the summing-node core is
drawn; the other analog blocks are schematics with estimated wire loads, and the analog
part and the logic are joined by no layout. Noise is an estimate, as above. The logic's
routed layout was checked in CI by the router and the flow's antenna check; the kit's
KLayout DRC was run on it once outside CI, without the density and extra rules, and found
no violation, and no LVS was run. The power row leaves out the external clock driver's
charge into the logic's 124 clock pins (7 uW at typical, printed by the power bench as
p_clock_pin_mw), since the clock comes from outside, and its logic part runs a window end
every five clocks, far more often than any real use.
