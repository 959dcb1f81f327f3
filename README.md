# hyalinecharge

hyalinecharge is a charge-balancing current-to-frequency converter for the negative current
of an ionization chamber, on IHP SG13G2. Every count returns 1 pC to the integrator's summing
node, so a window of N counts over T seconds reads a current of N x 1 pC / T. It runs from a
3.3 V analog supply and 1.2 V logic with a 10 MHz clock, from -15 to 55 C.

The summing node sits at vcm = 1.5 V above the substrate. Every switch on it is an sg13_hv
nMOS whose gate is at 0 V when off, so an off switch has Vgs = -1.5 V and almost no voltage
across it. This source shifting keeps the summing-node leakage in the femtoampere range, which
is what sets the converter's low end.

```
            Cf 2 pF (cap_cmim)
        +-----||------+
        +--[T-switch]-+            vth 2.0 V
        |             |               |
iin --[Sin]-- sum --(-)\              |          comp      +-----------+
 | \           |       OTA >-- out --(+)\ CMP >--[ls_down]--| sequencer |-- count
 |  [Sp]-vcm   |  vcm-(+)/            (-)/ hyst            | 1.2 V,    |-- overload
Cs 9-65 pF     |                                           | 10 MHz    |
              [S2]-- crt --||-- left plates --[injector]<--[ls_up]-inj  |
              [S1]-- vcm     Cref array        vcm / vchg  [ls_up]-rst, in_en
                             (5 trim bits)     trim[4:0]-->[ls_up] x5   +-----------+
```

The chamber pulls current out of iin, so out ramps up from vcm at I/Cf. When out crosses
vth, the sequencer injects Cref x (vchg - vcm) = 1 pC for one clock and out falls by 0.5 V.
While the comparator stays high it injects on every second clock, so full scale is 5 uA.

## Results

Every figure below is from one whole `.ci/run` of commit 8ca93df in a fresh clone with an
empty HOME, as CI runs it, with at most four simulations at once: all three configurations
ended SIGNOFF PASS (32 of 32 rows and 6 of 6 planted faults in the converter's), in 166.8
CPU-minutes and 45.3 minutes on the eight cores of the development machine. Later whole
runs, of commits 474db2e and e266708 (documents only), gave every figure the same in 169.9
and 146.9 CPU-minutes; the whole run's CPU time against its budget is on signoff/pending
(ci_cpu_time). The
summing-node core (the OTA, its switches, Cf and the reference array) is drawn and
extracted, and every converter bench simulates that extracted netlist; the other analog
blocks are transistor-level schematics with estimated wire loads. The sequencer is
co-simulated in Icarus, and the power row runs the synthesised logic, sequencer and window
counter, at transistor level over two count cycles from the state of its gate-level run.
The model rows come from the real-number model, with parameters from block runs at the same
corner (its trim from runs at 27 C). The charge per count at 4 uA is the mean over at least
40 counts, as the specification's measurement takes it, and the power-up cases count from
the end of the reset hold. signoff/pending lists every figure that is not met and every
part that is not built. The datasheet (doc/datasheet.rst) has every row with its source
and the plots. The one row not met is the stretch leakage row (1 fA), which gates nothing.

| row | limit | typical | slow_cold | fast_hot | met | bench |
|---|---|---|---|---|---|---|
| charge per count at 0.5 uA, code 16 | 0.95 to 1.05 pC at typical; 0.88 to 1.12 pC | 1.0057 pC | 1.0950 pC | 0.9165 pC | yes | convert |
| charge per count at 4 uA against 0.5 uA (47, 42 and 51 counts at 4 uA) | +-3 % | 0.47 % | 0.52 % | 0.43 % | yes | convert |
| the same, 8 mismatch samples at typical | +-3 % | 0.46 to 0.48 % | | | yes | convert |
| one injection per crossing at 0.5 uA (counts injected twice) | 0 | 0 | 0 | 0 | yes | convert |
| shortest gap between counts at 4 uA | at least 2 clocks | 2 | 2 | 2 | yes | convert |
| charge per count after trim, 0.5 uA (code chosen) | 0.98 to 1.02 pC | 0.9947 pC (15) | 0.9955 pC (7) | 0.9991 pC (25) | yes | trim |
| charge per count after trim, 4 uA (47 counts) | 0.98 to 1.02 pC | 0.9994 pC | 1.0011 pC | 1.0031 pC | yes | trim |
| summing-node leakage at 55 C in the integrate state, positive as charge taken from the node, extracted | 10 fA at fast_hot; 10 fA at slow MOS, 55 C | | 8.30 fA (at 55 C) | 7.39 fA | yes | leak |
| the same, stretch | 1 fA at fast_hot | | | 7.39 fA | no (gates nothing) | leak |
| loop phase margin, Cs 9 to 65 pF, extracted loop | at least 50 deg | 119.3 to 121.0 deg | 117.1 to 118.2 deg | 119.4 to 121.3 deg | yes | loop |
| bias settling after a 10 us ramp | 20 us | 9.39 us | 9.32 us | 9.58 us | yes | startup |
| power at 4 uA, both supplies, logic with its window counter and clock pins (clock tree and hold buffers left out) | 2 mW at typical | 0.852 mW (vdda 0.810, vddd 0.042) | | | yes | power |
| charge per count at 4 uA from the end of the reset hold after power-up with Cs at 0 V (49, 45 and 54 counts) | 0.88 to 1.12 pC | 1.0090 pC (9 pF), 1.0132 pC (65 pF) | 1.1052 pC (65 pF, vddd after vdda) | 0.9195 pC (9 pF) | yes | powerup |
| reference through 500 ohm with 300 pF: vchg - vcm at the plates, 4 uA against 0.5 uA | +-0.2 % | -0.056 % | | | yes | reference |
| linearity at the decade currents simulated, 10 pA to 4 uA, 10 s windows after the first, trimmed (model); between them up to one count more (1 % at 10 pA) plus the trimmed charge's error | +-5 % | 1.0 % (code 15) | 1.0 % (7) | 1.0 % (25) | yes | model |
| linearity at the decade currents simulated, 1 pA to 4 uA, 100 s windows (model, stretch); between them up to one count more (1 % at 1 pA) plus the trimmed charge's error | +-5 % | 1.0 % | 1.0 % | 1.0 % | yes | model |
| the same from 10 pA at the larger 55 C leakage (8.30 fA, model) | +-5 % | | | 1.0 % | yes | model_low |
| model against transistors, charge per count at 0.5 uA, trimmed code | +-2 % | -0.033 % | -0.065 % | -0.020 % | yes | model |
| model against transistors, charge per count at 4 uA (25 counts), trimmed code | +-2 % | -0.039 % | -0.076 % | -0.028 % | yes | model |
| charge of trim bits 0 to 4, units of 10 fC (extracted) | own bands about 2^k | 1.02, 2.03, 4.21, 8.08, 16.4 | 1.12, 2.23, 4.60, 8.86, 18.0 | 0.93, 1.85, 3.84, 7.35, 15.0 | yes | inj_code |
| failed checks of the logic bench; unknown output bit-edges from reset to three windows after the last hold | 0; 0 | 0; 0 | | | yes | logic |
| worst setup and hold slack, slow and fast, 5 % derate; router, antenna, slew, capacitance, fanout and constraint violations | at least 0 ns; 0 | 7.81 ns, 0.125 ns; 0 | | | yes | flow |

The code-16 charge follows the MIM capacitance corner (cap wcs and bcs move the unit by about
9 %), which is what the 5-bit trim takes out. The figure below (doc/convert_typical.png,
written by doc/plots.py from the typical convert run of the same CI run) shows out, sum and
the injections as the current steps from 0.5 to 4 uA.

![convert run at typical](doc/convert_typical.png)

The drawn core (doc/hc_core_layout.png, from `make layout-png`), from left to right: the
reference array with its ring of dummies, the switches in their guard ring with Cf above
them, the OTA's input pair in its own well, the nMOS mirror and second stage, Cc with the
nulling resistor, and the pMOS current sources in the vdda well. It passes the
kit's DRC with no error and matches its schematic in LVS (`signoff run signoff/hc_core.toml`).

![hc_core layout](doc/hc_core_layout.png)

## Use

The project needs the `signoff` command of this machine. It is the sign-off of the design,
and only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every miss is on the
pending list. It also needs ngspice 45 with OSDI, Icarus Verilog, Verilator 5, Yosys with
read_slang, OpenROAD with the OpenROAD flow scripts in `$FLOW_HOME` (platform ihp-sg13g2),
KLayout with its Python module in `$PYTHON_EXE`, Magic, Netgen and the IHP SG13G2 kit under
`$PDK_ROOT`. gdstk comes from PyPI into build/layout-venv.

Set up and run the converter at one corner (the venv's python3 also serves the benches'
post-processing):

```
python3 -m venv build/venv && . build/venv/bin/activate && pip install -r requirements.txt
make sim BENCH=convert CORNER=typical
```

Run the tests:

```
make test
```

`make layout` draws the summing-node core into build/gds/hc_core.gds (part of `make build`),
and `make layout-png` renders doc/hc_core_layout.png from it.
`make block BENCH=ota_ac CORNER=slow_cold` runs one of the blocks' own benches
(tb/blocks/blocks.toml).
`make reset-hold` runs the long reset case outside CI (reset held 100 us at 4 uA with 9 pF),
and `make noise` the noise estimate of one count for the datasheet.
`make flow` takes the logic (sequencer and window counter) through the kit's OpenROAD flow
into build/flow, and `make flow-png` renders doc/hc_logic_layout.png from that run.
The real-number model is built into build/model by `make build`; the model bench
(hyalinecharge/model_bench.py) runs it at a corner.
`make signoff` runs the converter's sign-off, and `.ci/run` does all of the above as CI does,
with `signoff run` on every configuration in signoff/: hyalinecharge.toml (the converter,
kind models), hc_core.toml (the drawn core, kind analog: DRC, LVS, extraction and the
leakage rows) and crossed.toml (the blocks' short benches at crossed corners).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; hc_core and hc_cfc are the levels above |
| layout/ | the gdstk script that draws hc_core from the kit's PCells, and the script that renders its PNG |
| rtl/ | the logic in SystemVerilog: the sequencer, the window counter and their top hc_logic |
| syn/ | synthesis of hc_logic onto sg13g2_stdcell for the power bench and the reset test |
| model/ | the real-number model of the analog part, its Verilator harness, and its two block decks |
| flow/ | the OpenROAD flow's configuration, constraints and timing script for hc_logic |
| sizing/ | gm/ID tables of the kit's hv devices and each block's sizing script |
| tb/ | the sign-off benches; tb/blocks/ holds each block's own benches |
| hyalinecharge/ | the measurement (charge per count), the trim procedure, and the command benches (trim, model, power, logic, flow) |
| tests/ | unit tests; tests/cases/ the logic's directed cases and benches and the model's typical parameters, tests/faults/ planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet and its generator, the design review and the design notes |
