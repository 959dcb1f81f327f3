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

Every figure below comes from the transistor-level schematic with estimated wire loads and
the sequencer co-simulated in Icarus, from one whole `signoff run signoff/hyalinecharge.toml`
(the power row from the sequencer's synthesised netlist at transistor level). No layout is
drawn yet, so nothing here is extracted. signoff/pending lists every figure that is not met
and every part that is not built.

| row | limit | typical | slow_cold | fast_hot | bench |
|---|---|---|---|---|---|
| charge per count at 0.5 uA, code 16 | 0.95 to 1.05 pC at typical; 0.88 to 1.12 pC | 0.9999 pC | 1.0959 pC | 0.9040 pC | convert |
| charge per count at 4 uA against 0.5 uA | +-3 % | 0.43 % | 0.55 % | 0.46 % | convert |
| the same, 8 mismatch samples at typical | +-3 % | 0.42 to 0.59 % | | | convert |
| charge per count after trim, 0.5 uA (code chosen) | 0.98 to 1.02 pC | 0.9999 pC (16) | 0.9974 pC (7) | 0.9943 pC (26) | trim |
| charge per count after trim, 4 uA | 0.98 to 1.02 pC | 1.0042 pC | 1.0038 pC | 0.9977 pC | trim |
| summing-node leakage at 55 C | 10 fA at fast_hot | | | 7.39 fA | leak |
| loop phase margin, Cs 9 to 65 pF | at least 50 deg | 122 to 125 deg | 119 to 121 deg | 123 to 126 deg | loop |
| bias settling after a 10 us ramp | 20 us | 9.39 us | 9.32 us | 9.58 us | startup |
| power at 4 uA, both supplies | 2 mW at typical | 0.816 mW | | | power |
| charge per count at 4 uA after power-up with Cs at 0 V | 0.88 to 1.12 pC | 1.0034 pC | | | powerup |

The code-16 charge follows the MIM capacitance corner (cap wcs and bcs move the unit by
10 %), which is what the 5-bit trim takes out. The figure below (doc/convert_typical.png,
written by doc/plots.py from the typical convert run) shows out, sum and the injections as
the current steps from 0.5 to 4 uA.

![convert run at typical](doc/convert_typical.png)

## Use

The project needs the `signoff` command of this machine. It is the sign-off of the design,
and only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN means every miss is on the
pending list. It also needs ngspice 45 with OSDI, Icarus Verilog, Yosys with read_slang and
the IHP SG13G2 kit under `$PDK_ROOT`.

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

`make block BENCH=ota_ac CORNER=slow_cold` runs one of the blocks' own benches
(tb/blocks/blocks.toml).
`make signoff` runs the whole sign-off, and `.ci/run` does all of the above as CI does.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one block a file, hand-written SPICE; hc_core and hc_cfc are the levels above |
| rtl/ | the sequencer in SystemVerilog |
| syn/ | synthesis of the sequencer onto sg13g2_stdcell for the power bench |
| sizing/ | gm/ID tables of the kit's hv devices and each block's sizing script |
| tb/ | the sign-off benches; tb/blocks/ holds each block's own benches |
| hyalinecharge/ | the measurement (charge per count), the trim procedure and the trim bench |
| tests/ | unit tests; tests/cases/ the sequencer's directed cases, tests/faults/ planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
