# adc8

adc8 is the 8-bit current-mode algorithmic ADC of our fuzzy controller chip. It turns the output current of the rule engine, 0 to 25.6 uA with an LSB of 100 nA, into a code. Eight bit cells form a chain that works in continuous time: each stage doubles its residue current, compares it with its copy of IREF, sets its bit and passes the new residue on. The converter is built on IHP SG13G2 with sg13_hv_nmos and sg13_hv_pmos at 3.3 V, and it comes with adcgen, the Python tool that sizes and compiles it.

| Port | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 3.0 to 3.6 V | converter supply |
| VSS | ground | | substrate and ground |
| IIN | input | 0 to 30 uA, sunk | input current, full scale 25.6 uA, from a source of at most 100 fF |
| IREF | input | 25.6 uA, sunk | reference current |
| B[7:0] | output | CMOS | code, B[7] is the MSB |
| TRIM1[5:0] | input | static CMOS | stage 1 trim, offset binary, 32 is nominal |
| TRIM2[4:0] | input | static CMOS | stage 2 trim, 16 is nominal |
| TRIM3[3:0] | input | static CMOS | stage 3 trim, 8 is nominal |
| TRIM4[2:0] | input | static CMOS | stage 4 trim, 4 is nominal |

## Status

| Part | Status |
|---|---|
| simulation runner and gm/ID tables | built |
| x2 mirror arrays mirror_n and mirror_p | built, DRC, LVS and extraction clean in sign-off |
| layout check for dummies and guard rings | built, runs on every array of every tile |
| sizing module, bit cells and trim slices | netlisted, stage bench on every cell, misses listed in `signoff/pending` |
| tiles of the bit cells and trim slices | built, DRC, LVS and extraction clean in sign-off, stage bench on the extracted netlists, every tile over its area share |
| adc_bias, chains of 4 to 8 stages | netlisted by `adcgen compile` with an x1 stage 2, chain bench on adc8's schematic at five corners, adc8 on the extracted tiles held still in all 35 held cases over the five corners, the step down from 19.26 to 19.14 uA among them, steady when held inside stage 4's 15/16 transition, and settled within 60 to 134 ns on the ramp across it, no layout yet, settling over its limit |
| benches, calibration, views and datasheet | not built yet |

Everything that is not built or not met yet stands in `signoff/pending`, one row per item. The doc folder holds the design notes, the characterisation reports and the findings of the design review with their status.

## Set-up

Two commands build and check everything:

    make          # installs adcgen if needed, then builds the tables, netlists, layouts and tiles under build/
    make check    # runs the tests and the sign-off

Both run independent jobs side by side, as many as `JOBS` (every core unless it is given, as in `make check JOBS=2`). `make check` runs `pytest -n JOBS --dist loadgroup` with pytest-xdist next to the sign-off, and prints each one's output whole when it ends, the pytest run with its ten longest tests. Tests that share a costly fixture carry one `xdist_group` mark, so that they run on one worker and the fixture is made once. The tests need the package's test dependencies, which `pip install -e ".[test]"` brings and `make` installs when they are missing. The studies below are not part of `make check`.

`make sizing` remakes the sizing page of the doc folder, with the stage bench and the decision bench on the schematic and the stage bench on the extracted tiles, `make comparator` runs the comparator study on stage 1 and remakes its tables in the design notes, `make chain` runs the chain bench on adc8's schematic and remakes its tables in the design notes, `make tail-study` runs the chain bench's short list of carry steps at ss_hot and tt, `make extracted-held` holds adc8 on the extracted tiles after steps onto 12.80 and 12.87 uA and down from 12.86 to 12.74 uA and from 19.26 to 19.14 uA, near zero and on stage 4's 15/16 transition, ramps it across that transition and holds it inside the band the transition takes, at every corner, `make drift-cell` runs stage 1 over mismatch and temperature and remakes its section of the drift page, and `make pictures` draws the pictures of the tiles.

`adcgen compile --stages N` writes build/spice/adcN.spice for a chain of 4 to 8 stages, with every subcircuit it uses, from the sized cells in build/spice. make compiles all five, and `make extracted-chain` compiles adc8 from the extracted tiles into build/extracted_chain.

The flow needs ngspice 45, KLayout, Magic and netgen, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.10 or newer, and `signoff`, the project's sign-off command. `make check` runs `signoff run signoff/adc.toml`, whose last line is the verdict. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Repository

| Folder | Contents |
|---|---|
| adcgen | the tool: kit facts, simulation runner, gm/ID tables, sizing, netlister, tiler, layout check and benches |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests, their inputs in tests/cases and the planted faults in tests/faults |
| doc | design notes and the design review table |

### Layers

The modules of adcgen are layered, and a module imports only modules of its own layer or below, in function bodies too. From the bottom up, the layers are kit, spice, the tables (gmid and drift), the design (cells, netlist, frontend, stagecell, comparator and sizing in that order, then bias and chain), the tiler (layout, tiles, layoutcheck and pictures), the benches and studies (stagebench, nodecap, mirrors, driftcell, mismatch, behaviour, chainbench and sampletime, then decision, which runs the stage bench's cells), report, which writes the pages that make writes, and cli on top. The table lives in tests/test_layers.py. It fails when a module imports one from a higher layer, when modules of one layer import each other in a circle, or when a module has no place in the table, so a new module gets its place there first.
