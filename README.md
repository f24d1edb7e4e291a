<!--
  ----------------------------------------------------------------------------
  README.md
  coomcap: SKY130 MOS-capacitor primitives and cyclic ADC column
  ----------------------------------------------------------------------------
-->

# coomcap

coomcap is a library of SKY130 layout primitives drawn in Python with `klayout.db`: split MOS-capacitor arrays, a common-centroid pair, current mirrors, switches and guard rings. From them it builds a 9-bit single-ended cyclic ADC column that resolves 1.5 bits per cycle at 1.5 V over a 0.3 V to 0.9 V input, with MOS sampling and feedback capacitors. The sampling capacitor is split into equal halves, C1a and C1b, which form the mid-point reference in the charge domain, so the voltage coefficient of the MOS capacitors bows the transfer curve instead of showing as DNL.

## 1. Cells and blocks

The cells built so far are listed below. Every figure is from `.ci/run` on a clean clone at commit e73d3b0, which ran `signoff run` on both configurations (extracted netlists, corners tt, ss_hot and ff_cold, 30 fixed-seed mismatch samples where a row asks for them). The GDS of every cell at that commit is the same, layer by layer, as at 4a5c8e6.

| Cell | Contents | State | Headline figures |
|---|---|---|---|
| `moscap_nvt` | split MOS-capacitor array, nfet_03v3_nvt | signed off (`primitives`) | C1a/C1b split error 0 % at every corner, a1 = 0.116 /V and 1.34 fF/um² at tt |
| `moscap_lvt` | split MOS-capacitor array, nfet_01v8_lvt | signed off (`primitives`) | split error 0 % at every corner, 2.06 fF/um² at tt |
| `moscap_stack_nvt` | `moscap_nvt` with cap_mim_m3_1 units over it | DRC and LVS clean, breaks the kit's rule capm.10 (listed in `signoff/pending`) | 272.2 um² |
| `diffpair_cc` | common-centroid pair, ABBA with dummies | signed off (`primitives`) | offset −9.7 mV to +9.6 mV, mean ± 3 sigma at tt |
| `mirror_n`, `mirror_p` | 1:N current mirrors | signed off (`primitives`) | ratio error −13.8 % to +17.6 % and −12.7 % to +13.3 %, mean ± 3 sigma at tt |
| `switch_tg`, `switch_p`, `switch_n` | switches with their inverter drivers | signed off (`primitives`) | on-resistance 5.33, 1.99 and 0.50 kohm at ss_hot, against 40 kohm |
| `cap_array` | the column's C1a, C1b and C2, nfet_03v3_nvt | DRC, LVS and extraction passed (`column`) | 0.775 of the area of its MiM twin at tt, against the stretch row's 0.5 |
| `mimcap_array` | the MiM twin of `cap_array`, cap_mim_m3_1 | DRC, LVS and extraction passed (`column`) | 490.8 um² |
| `residue_amp` | folded-cascode residue amplifier with its MiM load | rows met (`column`) | least gain 61.4 dB (ss_hot), settling 167.1 ns (ss_hot), 19.9 uA at tt |
| `comparator_pair` | two preamplified StrongARM comparators at 0.525 V and 0.675 V | rows met (`column`) | offset −8.0 mV to +23.9 mV, mean ± 3 sigma (ss_hot), decision 10.6 ns (ss_hot), 8.9 uA at tt |
| `cyclic_column` | the assembled column | not built | |
| digital logic | sequencer, decision registers, redundancy adder, calibration | not built | |

`signoff run signoff/primitives.toml` ends in SIGNOFF PASS. `signoff run signoff/column.toml` ends in SIGNOFF OPEN, because the column, its steering, select, hold, load and bias, its conversion, linearity and noise benches and the digital logic are not built yet. `signoff/pending` lists every open row with its reason.

## 2. Example

The lines below draw a split array of nfet_03v3_nvt units, three 3 um × 0.9 um fingers each, in the common-centroid pattern of the column, and write its GDS. `tests/test_readme.py` runs them.

```python
from coomcap.pdk.draw import new_layout
from coomcap.pdk.schematic import Group
from coomcap.primitives.moscap import SPLIT_PATTERN, moscap_array

# C1a and C1b on the top plate T1, C2 on the summing node X
groups = [
    Group("C1a", "A", gate="T1", plate="A", units=4),
    Group("C1b", "B", gate="T1", plate="B", units=4),
    Group("C2",  "F", gate="X",  plate="F", units=8),
]

# units of three 3 um x 0.9 um fingers of nfet_03v3_nvt
layout = new_layout()
array = moscap_array(layout, "moscap_demo", "nfet_03v3_nvt", 3.0, 0.9, 3, groups, SPLIT_PATTERN)
layout.write("moscap_demo.gds")

box = array.cell.dbbox()
print(f"{array.cell.name}: {box.width():.2f} um x {box.height():.2f} um")
```

The cells that `make` builds are instead sized from their SPICE schematics under `schematics/`, so that each size is written once: `python3 -m coomcap.build build/gds moscap_nvt` draws `moscap_nvt` from `schematics/moscap_nvt.spice`.

## 3. Repository

The repository is laid out as below.

| Path | Contents |
|---|---|
| `coomcap/pdk/` | layer and rule table, drawing helpers, SPICE and schematic reading |
| `coomcap/primitives/` | MOS transistor, guard ring, matched rows (pair, mirrors), switches, MOS-capacitor, MiM and stacked arrays |
| `coomcap/blocks/` | residue amplifier and comparators, and the bands, risers, rails and pins that they share |
| `coomcap/sim/` | ngspice runner, corner headers, bench log readers |
| `coomcap/study/` | C–V study, Equation (3), behavioural loop, linearity, ramps, mismatch, capacitor area |
| `coomcap/checks/` | the project's own layout checks (guard rings, the capm rule) |
| `coomcap/specimens.py`, `coomcap/build.py` | every cell that `make` builds, and the command that writes their GDS |
| `schematics/` | SPICE schematics of every cell |
| `benches/` | ngspice decks and bench commands |
| `signoff/` | sign-off configurations, copies of the locked limits, pending list, guard-ring list |
| `doc/` | datasheets, design review and study reports |
| `tests/` | unit tests, `cases/` written here, `faults/` planted faults |

A module imports only from its own subpackage or from one above it in this table, and `coomcap.specimens` and `coomcap.build` sit on top. `tests/test_imports.py` fails on an import that runs the other way or in a circle.

## 4. Commands

The commands below are run from the project's root.

| Command | What it does |
|---|---|
| `make test` | runs the unit tests |
| `make` | builds every layout and netlist from source into `build/`, checks the guard rings listed in `signoff/guard_rings.txt` and the MiM cells for the kit's rule capm.10, then runs `signoff run` on every configuration in `signoff/`, whole |
| `make study` | runs the C–V study, the amplify-phase bench, the ramp study, the window edges and the Monte Carlo of the loop on the extracted specimens, into `build/study/` (outside CI, about 20 minutes) |
| `make study-figures` | draws the ramp study's figures into `doc/figures/` from the last `make study` |

`.ci/run` installs what the first two need and runs `make test` and then `make`.

## 5. Tools

The project needs the tools below. They are found on the PATH, and the kit under `PDK_ROOT`.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches against the specification |
| ngspice | benches and studies |
| Magic, Netgen | extraction and LVS, run by `signoff` |
| KLayout (`klayout.db` in Python) | the layout generators, the guard-ring check and the kit's DRC deck |
| xschem | schematics of the column blocks |
| Icarus Verilog, Verilator | the digital logic, alone and through `d_cosim` in ngspice |
| sky130A under `PDK_ROOT` | devices, models and rule decks |
| Python 3.11 with NumPy, klayout and pytest | generators, fits, the behavioural loop and tests |
| matplotlib | the figures of the ramp study only |

Every package that the requirements name is served on this machine, so no substitute is used.

## 6. Sign-off

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason, and SIGNOFF FAIL or SIGNOFF ERROR fails `make` and CI. The specification's corners and rows are locked, and the project's copies under `signoff/` are included by `signoff/primitives.toml` and `signoff/column.toml`.

## 7. Documents

The documents under `doc/` are listed below.

| Title | Subject |
|---|---|
| Split MOS-capacitor arrays | `moscap_nvt` and `moscap_lvt`, their pattern, wiring and cv bench |
| Matched devices, switches, guard rings | `diffpair_cc`, `mirror_n`, `mirror_p`, the switches and the guard-ring check |
| Capacitor builds and their area | `cap_array`, `mimcap_array` and `moscap_stack_nvt`, and the caparea bench |
| C–V study of the MOS capacitors | the C–V fits, the gate bias and Equation (3) against the amplify-phase residue |
| Ramp study of the cyclic loop | the 60-point ramps, the window edges and the Monte Carlo of the behavioural loop |
| Residue amplifier | `residue_amp` and its bench |
| Comparator pair | `comparator_pair`, its offset, decision and kickback benches |
| Comparator kickback study | the study that led to the preamplified comparators |
| Design review | the faults found in the plan, their fixes and the tests or runs that answer them |

The developer notes (Working on coomcap, in the project's root) give the commands used while a cell is drawn, the guard-ring list and the study steps.
