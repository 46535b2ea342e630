# bridgepads

bridgepads is a library of radiation-hardened pad-ring cells for IHP SG13G2. The pads carry SPI and
I2C Ultra-Fast-mode signals between 1.2 V core logic (vdd) and a 1.6 V to 3.3 V bus (vddio). The
circuits follow "An Improved I/O Pin for Serial Communication Interfaces" (input buffer in Section
3.1, output buffers in Sections 3.2 and 3.3), re-implemented in SG13G2 with our own sizing. Every
HV transistor sits inside a double guard ring, and every cell is generated from Python.

Our own hardening rules run in `rules/hardening.drc`, a KLayout deck beside the kit's:

| Rule | Requirement |
|---|---|
| GR.a | Every sg13_hv MOS lies inside two closed rings, its own body tie inside a ring of the opposite tie. Devices of one kind and one well may share a ring pair. |
| GR.b | A ring's Activ is at least 0.5 um wide and closed. |
| GR.c | Cont runs along every ring at most 0.40 um apart, and Metal1 covers the whole ring. |
| TP.a | Every point of MOS Activ lies within 10.0 um of a tie of its own well or of the substrate. |
| WS.a | NWells on vddio and on vdd are at least 5.0 um apart. A well's potential is the net of its tie, traced to a labelled pin, and a well of unknown potential is reported. |
| WS.b | No NWell holds both a vddio tie and a vdd tie. |

## Cells

| Cell | What it is | State |
|---|---|---|
| bp_schmitt | latch Schmitt trigger on vddio, shifted to vdd | layout, LEF, Liberty at five corners, Verilog, datasheet |
| bp_level_up | level shifter from vdd to vddio with a reset on vddio | layout, LEF, Liberty at five corners, Verilog, datasheet |
| bp_level_down | level shifter from vddio to vdd, N_EN from P_D in the improved pad | layout, LEF, Liberty at five corners, Verilog, datasheet |
| bp_nonoverlap | break-before-make drive of the standard pad's output pair, on vddio | layout, LEF, Liberty at five corners, Verilog, datasheet |
| bp_spike_filter, bp_esd_clamp | blocks | not built yet |
| bp_pad_out_standard | standard tri-state output pad, 80 x 180 um | layout, LEF (CLASS PAD), Liberty at five corners, Verilog, datasheet with the kit comparison; every bench row met at all 28 points; its logic items stay open under a 'tool:' row (`signoff/pending`) |
| bp_pad_in, bp_pad_out_improved, bp_pad_inout | signal pads, 80 x 180 um | not built yet |
| bp_pad_vddio, bp_pad_vdd, bp_pad_vss, bp_corner, bp_filler_* | supply and ring cells | not built yet |

`signoff/pending` lists everything of the specification that is not built or not met yet. The pad
frame is described in `doc/pad_template.rst`, and the design review table is
`doc/design_review.rst`.

## Set-up and use

Two commands do all the set-up on a fresh machine with the tools below:

    make         # builds every view of every cell (GDS, LEF, extraction, Liberty, Verilog, datasheets)
    make test    # runs the unit tests, builds every view, checks the kit comparison and runs the sign-off

The first call makes a Python venv in `.venv` and installs the pinned packages of
`pyproject.toml` from PyPI (PDKMaster, c4m-pdk-ihpsg13g2, c4m-flexcell, klayout, numpy,
liberty-parser, pytest). Every view is built under `build/`. `make views` copies the rebuilt LEF,
Liberty, Verilog and datasheets over the committed ones in `lef/`, `lib/`, `cells/` and
`doc/datasheets/`, and the sign-off's rebuilt check fails while a committed view differs from its
rebuild. Liberty figures may differ by 1 % there, while LEF, Verilog and datasheets must match byte
for byte. Their figures are therefore rounded coarser than ngspice's own spread: bench thresholds
to 0.1 % of vddio and delays to 1 ps. A reltol changed in its seventh digit moved no printed figure
(`doc/reports/rounding_spread.txt`), but a figure that happens to lie within 0.011 % of vddio or
0.05 ps of a rounding boundary could still change on a host whose arithmetic differs.

| Target | Output |
|---|---|
| `make gds` | `build/gds/CELL.gds` from `bridgepads/cells/CELL.py` |
| `make lef` | `build/lef/CELL.lef` from the GDS and `bridgepads/template.py` |
| `make extract` | `build/extracted/CELL.spice`, by `signoff extract` |
| `make lib` | `build/lib/bridgepads_CORNER.lib`, by `bridgepads/characterise.py` on the extracted netlist |
| `make benches` | `build/benches/BENCH.csv`, the library's own benches on the extracted netlists at every corner |
| `make verilog` | `build/verilog/CELL.v`, with specify delays from Liberty |
| `make bench-values` | `doc/reports/out_standard_values.csv`, the pad bench's figures that its datasheet reads; `make test` compares them with the sign-off run's |
| `make compare` | `doc/reports/compare_CELL.csv`, each pad's bench on our extracted pad and on the nearest kit cells at every Liberty corner, which the pad's datasheet prints; `make test` runs two corners again and compares them |
| `make tristate` | drive, level and float of each three-state pad in every input state, on the extracted netlist |
| `make datasheets` | `build/datasheets/CELL.rst`, after `signoff sim` of the cell's bench |
| `make views` | the committed copies of the views above and of `doc/upset.rst` |
| `make upset` | the upset study of the four leaves at the corners of their locked rows, and `doc/upset.rst` |
| `make corners` | signoff's upset benches at every -40 C and 125 C corner of the lock, outside CI |
| `make hardening` | the hardening rules of `rules/hardening.drc` on every GDS, reports in `build/hardening/` |
| `make signoff` | `signoff run signoff/bridgepads.toml` |

## Tools

| Tool | Used for | Where it comes from |
|---|---|---|
| Python 3.11 or newer, GNU make | generators, characteriser, tests | the system |
| ngspice 45 | characterisation, benches | Debian or the machine image |
| KLayout 0.30 | the kit's DRC and LVS decks, and `rules/hardening.drc` | Debian or the machine image |
| Magic and Netgen | extraction and LVS inside `signoff` | Debian or the machine image |
| IHP SG13G2 kit (`ihp-sg13g2` under `$PDK_ROOT`) | models, decks, reference cells | the machine image |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, Liberty and model checks, benches | installed on the machine, on `PATH` |

`signoff` is needed: `make test` and CI call it. Its last line is the verdict, and only a last
line of `SIGNOFF PASS` means the library is signed off. `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending` with its reason.

## Specification

`signoff/bridgepads.limits.toml` is the locked specification (corners and rows) and must not be
edited. `signoff/bridgepads.toml` includes it and adds the cells, the Liberty paths, the benches
in `benches/` and the rebuilt views.

Each cell has one port table, `PORTS` in `bridgepads/cells/CELL.py` (name, direction, supply, pad
or core side, function). The LEF writer, the characteriser, the Verilog writer and the datasheet
read it from there. The port lists of the `[[cell]]` entries in `signoff/bridgepads.toml` are not
generated, and `tests/test_ports.py` compares them with the tables.
