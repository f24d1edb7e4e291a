<!--
  ----------------------------------------------------------------------------
  README.md
  coomcap: SKY130 MOS-capacitor primitives and cyclic ADC column
  ----------------------------------------------------------------------------
-->

# coomcap

coomcap is a library of SKY130 layout primitives, drawn in Python with `klayout.db`, and a 9-bit single-ended cyclic ADC column built from them. The column resolves 1.5 bits per cycle at a 1.5 V supply over a 0.3 V to 0.9 V input. Its sampling capacitor is split into two equal halves, C1a and C1b, which form the mid-point reference in the charge domain, so the voltage coefficient of the MOS capacitors appears as a smooth bow in the transfer curve and not as DNL. The library holds the split MOS-capacitor arrays (`moscap_nvt` in nfet_03v3_nvt, `moscap_lvt` in nfet_01v8_lvt, and `moscap_stack_nvt` with MiM units over the MOS units), a common-centroid pair (`diffpair_cc`), current mirrors (`mirror_n`, `mirror_p`), switches with their drivers (`switch_tg`, `switch_p`, `switch_n`) and P+ and N+ guard rings, with a layout check that finds each listed ring. The column's capacitor array (`cap_array`) is compared with its MiM twin (`mimcap_array`) by the caparea bench (`doc/capacitor_area.rst`), and its residue amplifier (`residue_amp`, `doc/residue_amp.rst`) passes DRC, LVS, extraction, its gain and settling rows and a planted shrunk-pair fault in the column configuration, which stays open until the column is built. A behavioural model of the cyclic loop in the charge domain (`coomcap.loop`) and the C–V and ramp studies on the extracted arrays (`doc/cv_study.rst`, `doc/ramp_study.rst`) fix the gate bias and check the split-capacitor method. The comparator pair (`comparator_pair`, `doc/comparators.rst`), two StrongARM latches behind static preamplifiers that keep their kickback off the amplifier output (`doc/kickback_study.rst`), passes DRC, LVS, extraction and its offset, decision and kickback rows. The column itself is not built yet, and `signoff/pending` lists everything that is still open.

## 1. Commands

The project has two commands, run from its root.

| Command | What it does |
|---|---|
| `make test` | runs the unit tests |
| `make` | builds every layout and netlist from source into `build/`, checks the guard rings listed in `signoff/guard_rings.txt` and the MiM cells for the kit's rule capm.10, then runs `signoff run` on every configuration in `signoff/`, whole |
| `make study` | runs the C–V study, the amplify-phase bench, the ramp study, the window edges and the Monte Carlo of the loop on the extracted specimens, into `build/study/` (outside CI, about 20 minutes) |
| `make study-figures` | draws the ramp study's figures into `doc/figures/` from the last `make study` |

`.ci/run` installs what these need and runs both.

## 2. Tools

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

## 3. Sign-off

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending` with its reason, and SIGNOFF FAIL or SIGNOFF ERROR fails `make` and CI. The specification's corners and rows are locked, and the project's copies under `signoff/` are included by `signoff/primitives.toml` and `signoff/column.toml`.
