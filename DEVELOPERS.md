<!--
  ----------------------------------------------------------------------------
  DEVELOPERS.md
  Working on coomcap
  ----------------------------------------------------------------------------
-->

# Working on coomcap

## 1. Locked limits

The corners and rows of the specification are locked. The project keeps copies of the locked limits files under `signoff/`, and each configuration includes the file of its own name. The copies are refreshed from the shared lock with one command, run from the project's root:

    rsync -rl --exclude pending ../shared/lock/ .

The pending list is not copied. `signoff/pending` is the project's own, narrowed from the locked list as parts are built. `signoff lock` compares the copies with the lock.

## 2. Layout generators

Each generator takes a `klayout.db` layout, a cell name and the device sizes, and returns a cell whose ports are labelled on metal in the top cell. Sizes are read from the SPICE schematic under `schematics/` by instance name with `coomcap.pdk.schematic`, so a size is written once, in the schematic. `python3 -m coomcap.build build/gds` draws every cell that `coomcap.specimens` lists and writes no file when any of them fails.

The package is split into subpackages, and a module imports only from its own subpackage or from one above it in the list below. `tests/test_imports.py` fails on any other import.

| Subpackage | Holds |
|---|---|
| `coomcap.pdk` | layer and rule table, drawing helpers, SPICE and schematic reading |
| `coomcap.primitives` | one module per primitive, with the function that draws its specimen from a schematic |
| `coomcap.blocks` | the column's blocks, and `coomcap.blocks.bands` with the bands, risers, rails and pins they share |
| `coomcap.sim` | ngspice runner, corner headers, bench log readers |
| `coomcap.study` | studies and the behavioural model |
| `coomcap.checks` | the project's own layout checks |

A new block takes its placement from `coomcap.blocks.bands`, never from another block, and joins `coomcap.specimens` once it has a schematic.

## 3. Guard rings

Extraction cannot see a guard ring, so every cell or region that needs one is listed in `signoff/guard_rings.txt`, and `make rings` checks the built GDS against that list with `python3 -m coomcap.checks.ringcheck`. Each line of the list has the four columns below.

| Column | Meaning |
|---|---|
| cell | cell name, flattened, found in exactly one of the GDS files |
| encloses | `ndiff`, `pdiff`, `diff` or a box `x0,y0,x1,y1` in um |
| ring | `p` for tap under psdm outside N-well, `n` for tap under nsdm in N-well |
| net | the label that the ring must carry through its contacts and metal |

Every piece of the target must lie in the hole of one closed tap ring of that type, on that net, with no point of the ring farther than 1.0 um from a licon cut that lies on it under li. An entry that cannot be judged fails.

## 4. MiM cells

The kit's rule capm.10 keeps every edge of nwell, diff, tap, poly, li and met1 from under a capm. The DRC deck that `signoff` runs and Magic's rules leave it out, so `make capm` runs `python3 -m coomcap.checks.capmcheck` on the GDS of every cell in the Makefile's `MIM_CELLS`. `moscap_stack_nvt` breaks the rule by construction and is listed in `signoff/pending` instead.

## 5. Sign-off while designing

The commands below are the usual ones while a cell is being drawn.

| Command | Use |
|---|---|
| `signoff run signoff/primitives.toml --only drc,lvs` | DRC and LVS of the specimens |
| `signoff extract signoff/primitives.toml` | the extracted netlists, in `build/extracted/` |
| `signoff sim signoff/primitives.toml cv --corner tt` | one bench at one corner |
| `make rings` | the guard-ring check of every cell in `signoff/guard_rings.txt` |

Start a whole run in the background, because it takes minutes. Two runs of one configuration must never overlap, because each run empties `build/signoff/NAME/` first.

## 6. Studies

`make study` runs the studies on the extracted specimens and writes each printed table into `build/study/`. It is not part of CI, and the reports under `doc/` name the commit at which it was run. The steps are listed below.

| Step | Command | Output |
|---|---|---|
| extraction | `signoff extract signoff/primitives.toml ...` | `build/study/extracted/` |
| C–V sweep and fits | `python3 -m coomcap.study.cvstudy` | `cv.txt`, `cv/fits.csv` |
| amplify phase | `python3 -m coomcap.study.aphase` | `aphase.txt`, `aphase/residues.csv` |
| Equation (3) | `python3 -m coomcap.study.equation3` | `equation3.txt` |
| 60-point ramps | `python3 -m coomcap.study.rampstudy ramp` | `ramp.txt`, `ramp/dnl.csv` |
| window edges | `python3 -m coomcap.study.rampstudy edges` | `edges.txt` |
| Monte Carlo | `python3 -m coomcap.study.rampstudy montecarlo` | `montecarlo.txt` |

`STUDY_VX` and `STUDY_BODY` select the gate voltage and body connection of the later steps (1.30 V and `nvt_gnd`, the choice of the C–V study). `make study-figures` needs matplotlib in the environment (`pip install matplotlib`), which nothing else uses, and rewrites the SVG files under `doc/figures/`.
