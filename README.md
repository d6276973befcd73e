# FLANK

FLANK is a library of 3.3 V standard cells for IHP SG13G2 (ihp-sg13g2) built from thick-oxide sg13_hv devices and drawn in Magic. The cells sit in tapless rows of 16 Metal1 tracks (6.72 um) on the 0.48 um site `FlankHvSite`, and a TAP cell ties the wells. Beside the library, FLANK holds KLayout decks that find faults which the kit's DRC and LVS let through, and the decks are proved on FLANK's own cells.

## Repository

| folder | contents |
|---|---|
| `cells/CELL/` | `CELL.mag` (the layout), `CELL.tcl` (the Magic script that draws it) and `CELL.spice` (the schematic, written by hand); `cells/library.tcl` gives each cell's function and loads |
| `lef/` | one LEF per cell and `flank_hv_site.lef`, written by Magic and committed |
| `lib/` | Liberty files, one per corner, written by the characteriser and committed |
| `verilog/` | the Verilog model of each cell, committed |
| `scripts/` | Tcl batch scripts, such as `kit_findings.tcl` (the decks on the kit's libraries, with the notes on each kind of finding in `kit_findings_notes.tcl`), `build.tcl` (GDS and LEF), `draw.tcl` (the drawing procedures), `characterize.tcl` (Liberty), `verilog.tcl` (Verilog from Liberty) and `fo4.tcl` (the FO4 bench of INV_X1, which `signoff run` calls), `dist.tcl`, `cdl.tcl` and `platform.tcl` (the release folder, its CDL netlist and the script that it ships as `orfs/make_platform.tcl`), and the Python builders of the decks' abutment arrays (`well_arrays.py`) and library runs (`library_run.py`) |
| `decks/` | the FLANK decks (`well_tie.lvs`, `device_class.lvs`, `template.drc`, `hbt_headroom.lvs` with its limit in `hbt_headroom.tcl`), the net voltages that the LVS decks include (`net_voltages.rb`) and the report writer that every deck includes (`report.rb`), the harness `flank.tcl` that runs them, the supplies files (`supplies/flank.tcl` for FLANK's cells, `supplies/sg13g2_stdcell.tcl` and `supplies/sg13g2_io.tcl` for the kit's libraries), and `template.tcl`, which holds every value of the row template, beside `template_sg13g2_stdcell.tcl`, the kit library's own |
| `block/` | the routed block that uses every row cell: its RTL, SDC, `config.mk` and the platform files that FLANK puts over the kit's (`block/platform/`) |
| `study/` | the BUFBD_X2 study: the benches that `signoff run` simulates (`edges.sp`, `clock.sp`, `standby.tcl`, `pnp.tcl`) and the rise-model fit that runs after each edge run (`rise_fit.tcl`), the DC bench (`bufbd_dc.tcl`), the checks against a second calculation (`checks.tcl`), the count of the models' SOA warnings (`soa.tcl`), the plot (`plots.tcl`) and the writers of the study tables (`report.tcl`, and `soa.tcl -rst`) |
| `signoff/` | `flank.toml` (the sign-off configuration) and `pending` |
| `tests/` | unit tests, test cases that FLANK draws itself (`cases/`), fixtures and planted faults |
| `doc/` | the template, deck, study and design review documents |
| `build/` | everything that `make` and `signoff` write, never committed |

## Building

Run `make` to build every view from source into `build/`. Magic runs `scripts/build.tcl` in batch mode once per cell and writes the GDS (`build/gds/CELL.gds`) and the LEF (`build/lef/CELL.lef`) from the cell's `.mag` file. The site LEF is written the same way. Then `signoff extract` writes each cell's netlist with parasitics (`build/extracted/CELL.spice`), the characteriser `scripts/characterize.tcl` simulates those netlists in ngspice and writes one Liberty file per corner (`build/lib/`), and `scripts/verilog.tcl` writes the Verilog models from the typical Liberty file (`build/verilog/`). Then `make dist` writes the release folder (below). Last, `scripts/block.tcl` makes the OpenROAD-flow-scripts platform in `build/platform/` from the kit's with the release folder's cells and platform files over it, and OpenROAD-flow-scripts places and routes the block in `build/block/` (`make block`), so that the block proves the folder. `doc/characterization.rst` describes the characteriser and `doc/block.rst` the block. Run `make pictures` for a picture of every cell and of the routed block in the release folder's `doc/` (`build/dist/flank_hv/doc/flank_block.png`) and `make plots` for the rising outputs of the three study buffers (`build/plots/bufbd_rise_3pF.png`).

`make dist` writes the release folder `build/dist/flank_hv/`, laid out as the kit lays out its own libraries: `gds/flank_hv.gds` with every cell, `lef/` with each cell's LEF and the site LEF, `lib/` with the Liberty file of each corner, `verilog/flank_hv.v` with every model, `cdl/flank_hv.cdl`, and `orfs/` with the platform files that FLANK lays over the kit's OpenROAD-flow-scripts platform and `make_platform.tcl`, which makes that platform in a folder that you name. `scripts/cdl.tcl` writes the CDL from the schematics in the kit's own form, each MOS an M element with the kit's model name, so that the kit's `run_lvs.py` can compare a layout with it, and each `.SUBCKT` lists the inputs, then `Y`, then `VDD` and `VSS`. The folder is written from the built views only, and a missing view stops `make dist` with the file named. Use the kit's `sg13g2_tech.lef` as the technology LEF beside the folder's LEF files.

The `.mag` files are committed, and each is drawn by the Tcl script beside it. After you change a drawing script or `decks/template.tcl`, run `make mag` to redraw every committed `.mag` file and then `make` to rebuild the views.

The LEF in `lef/`, the Liberty in `lib/` and the Verilog in `verilog/` are committed as well, and `signoff run` compares each with the built one. Run `make lef-commit`, `make lib-commit` and `make verilog-commit` to copy the built files into those folders, and commit them together with the change that moved them.

## Using the library in your design

`make dist` writes the library as one folder, `build/dist/flank_hv/`, which you can copy anywhere:

| folder | contents |
|---|---|
| `gds/flank_hv.gds` | every cell, each a top cell |
| `lef/` | one LEF per cell and `flank_hv_site.lef`, the site `FlankHvSite` |
| `lib/` | the Liberty file of each corner, `flank_hv_tt_3p30V_25C.lib` and `flank_hv_ss_3p00V_125C.lib` |
| `verilog/flank_hv.v` | the Verilog model of every cell |
| `cdl/flank_hv.cdl` | every cell's schematic in the kit's CDL form, for the kit's `run_lvs.py` |
| `orfs/` | the files that FLANK lays over the kit's OpenROAD-flow-scripts platform, and `make_platform.tcl` |
| `doc/` | `cells.rst`, with each cell's function, width in sites, area, input capacitance, delay and leakage at tt, and after `make pictures` a PNG of each cell and of the routed block |

The technology LEF is the kit's own, `sg13g2_tech.lef` in the ihp-sg13g2 platform of OpenROAD-flow-scripts, and it is not copied into the folder. For an OpenROAD-flow-scripts design, make the platform in a folder of your choice from the kit's platform in `$FLOW_HOME/platforms/ihp-sg13g2`:

```sh
make dist
tclsh build/dist/flank_hv/orfs/make_platform.tcl build/guide/platform
```

The platform holds the kit's technology LEF, FLANK's cells in `lef/flank_hv.lef`, `lib/` and `gds/`, and FLANK's `config.mk`, with the site, the tap, filler and tie cells and the 3.3 V supplies. Point your design's `config.mk` at it, here through a variable that you pass to OpenROAD-flow-scripts' make as the folder of this checkout, as `block/config.mk` does:

```make
export PLATFORM = ihp-sg13g2
export PLATFORM_DIR = $(FLANK_ROOT)/build/guide/platform
```

`block/config.mk` is a working example, and `doc/block.rst` describes the platform's files.

## Running the decks on your own library

The decks run through the harness `decks/flank.tcl`, which needs `tclsh` with tDOM and `klayout` on your PATH, and the kit in `$PDK_ROOT`. You give it the deck, the GDS, its top cell and a supplies file:

```sh
tclsh decks/flank.tcl decks/device_class.lvs build/dist/flank_hv/gds/flank_hv.gds INV_X1 decks/supplies/flank.tcl
tclsh decks/flank.tcl -template decks/template.tcl decks/template.drc build/dist/flank_hv/gds/flank_hv.gds INV_X1 decks/supplies/flank.tcl
tclsh decks/flank.tcl -limits decks/hbt_headroom.tcl decks/hbt_headroom.lvs build/dist/flank_hv/gds/flank_hv.gds INV_X1 decks/supplies/flank.tcl
```

The exit status is 0 when the deck finds nothing, 1 when it prints markers and 2 when the run cannot be judged. A supplies file names each supply net of your library and its voltage, one `supply NAME VOLTS` line each. A `domain PORT SUPPLY REASON` line puts one port that is no supply into that supply's domain, so that it ranges up to that supply only, and the reason must come from your library's own documentation. `decks/supplies/flank.tcl` and `decks/supplies/sg13g2_io.tcl` are examples:

```tcl
supply iovdd 3.3
supply iovss 0
supply vdd 1.2
supply vss 0
domain c2p vdd Liberty sg13g2_io_typ_1p2V_3p3V_25C, pin c2p of every pad cell that has it: related_power_pin : vdd
```

The LVS decks find supplies and ports by top-level labels only, texts on a metal's label layer (datatype 25, such as `Metal1.label`) in the top cell. Label every supply, and every pin of every cell that the top cell places; a pin with neither a label nor top-level wiring stops the run with the pin named. The template deck reads a row template instead of labels; `decks/template.tcl` is FLANK's and `decks/template_sg13g2_stdcell.tcl` the kit's standard cells', and `doc/template.rst` gives each value. The HBT headroom deck takes its limit, the minimum collector-emitter breakdown of npn13G2, from `decks/hbt_headroom.tcl`, and its log, beside the report, gives the number of npn13G2 that it judged, 0 on a library without one.

To judge a whole library in one run per deck, place its cells apart in one GDS under the top cell `FLANK_LIBRARY`, and read each cell's markers by its name:

```sh
$PYTHON_EXE scripts/library_run.py build/guide/library.gds build/dist/flank_hv/gds/flank_hv.gds
tclsh decks/flank.tcl decks/device_class.lvs build/guide/library.gds FLANK_LIBRARY decks/supplies/flank.tcl
```

The harness keeps each report in `build/decks/reports/`, named after the GDS, a checksum of its path, the top cell and the deck. Open it over the layout in KLayout's marker browser:

```sh
klayout build/guide/library.gds -m build/decks/reports/library.*.FLANK_LIBRARY.device_class.lyrdb
```

`doc/decks.rst` describes every deck, its categories and its limits.

## Testing and sign-off

Run `make test` to test the library. It runs these stages in order:

1. the unit tests, with `tclsh tests/run.tcl`
2. the kit's DRC on an array of every row cell in five rows (`make arrays`)
3. the well-tie, device-class and template decks on the abutment arrays of every row cell, the device-class and template decks on every cell alone, the well-tie and device-class decks on the routed block, and the HBT headroom deck on the BiNMOS case of `tests/cases/hbt/` (`make decks`)
4. the BUFBD_X2 study: its DC operating points, its checks against a second calculation, the count of the models' SOA warnings and its plot (`make study`)
5. the decks on the kit's sg13g2_stdcell and sg13g2_io, whose counts must equal those of `doc/kit_findings.rst` (`make kit-findings` writes that page)
6. `signoff run signoff/flank.toml`, exactly once, after which `scripts/abutment_items.tcl` prints the items of its abutment check, with the number of side-by-side junctions that it laid

`doc/template.rst` describes the row array, `doc/decks.rst` the decks, their harness, the abutment arrays and how you judge a whole library in one run, `doc/kit_findings.rst` what the decks find in the kit's libraries, `doc/study_bufbd.rst` the BUFBD_X2 study and its results, and `doc/characterization.rst` the FO4 bench of INV_X1 that `signoff run` judges at tt, ss and ff.

The last line that `signoff run signoff/flank.toml` prints decides the result. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every item that failed, and every part of the plan that is not built yet, is listed in `signoff/pending`.

CI runs `.ci/run`. It installs the Debian packages it uses, checks the tools that come with the machine, runs `make` and `make test`, prints `signoff/pending` and prints the time that each stage took, the release folder's and the block's among them.

## Tools

| tool | use |
|---|---|
| Magic | drawing the cells and writing GDS and LEF, with the kit's `ihp-sg13g2.magicrc` |
| KLayout | the FLANK decks and the kit's `run_drc.py`, which runs with the Python named by `$PYTHON_EXE` |
| ngspice | characterisation and the benches, with the kit's device models |
| OpenROAD-flow-scripts | placing and routing the block, with OpenROAD and Yosys, installed in `$FLOW_HOME` with its ihp-sg13g2 platform |
| Icarus Verilog | compiling the Verilog models in the unit tests |
| tclsh 8.6 with tcllib and tDOM | the deck harness, which reads KLayout's reports with tDOM, and the unit tests |
| gnuplot | the study's plot |
| GNU make | the build and test commands |
| IHP SG13G2 kit | installed in `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` set in the environment |
| `signoff` | the project's sign-off command, configured by `signoff/flank.toml` |
