# Inlat

Inlat is a Tcl package that builds `inlat_rf8x8`, an 8-word by 8-bit register-file macro for SKY130 (sky130A, transistor level), from its own leaf cells. Every leaf has an xschem schematic, which is written first and is the source of truth, and a Magic Tcl script that draws the layout against it in the `inlat7t` row template (0.46 um sites, 2.38 um high). The package runs inside Magic.

So far the template and the leaf cells `inlat__latch_1`, `inlat__rdrv_1`, `inlat__pgen_1`, `inlat__dfxtp_1`, `inlat__dfxtp_2` and `inlat__tap_1` are built, with the pulse bench of the pulse generator (`benches/pulse.sp`, measured by `benches/pulse.tcl`), the retention bench of the flops (`benches/retention.sp`, measured by `benches/retention.tcl`) and their clock-to-Q bench (`benches/flop.sp`). The tiler (`inlat/tiler.tcl`) builds the word row `inlat_rf8x8_word` and the core `inlat_rf8x8_core`, eight word rows under two rows of flops, from their floorplans and schematics in `macro/`, and the core bench (`benches/core.sp`, measured by `benches/core.tcl`) writes and reads back whole words on the extracted core. The template deck (`inlat/template_deck.py`) checks the row template in the GDS of every leaf and row. The core is also written as GDS with its contacts as via cells beside a leaf library GDS, read back into a fresh Magic, and judged by the sign-off in that read-back form, after a digest audit of every structure, a label audit of the leaves and a scan of the read (`inlat/gds_audit.py`). The read-back core is then extracted hierarchically and flat, each cell's extraction feedback is parsed into one report, and netgen compares the hierarchical netlist with the flat one and with the schematic, with and without parasitic capacitors (`mk/extraction.tcl`, `inlat/extraction.py`), and the capacitance of every net of the two extractions is compared, with the nets paired through their devices (`inlat/capacitance.py`). The characteriser (`mk/characterise.tcl` with `inlat/characterise.tcl` and `inlat/measure.tcl`) writes the Liberty of these cells at tt, ss and ff to `lib/`, `mk/second_simulation.tcl` compares the Liberty figures that the sign-off does not simulate with decks of its own, and `mk/verilog.tcl` writes their Verilog models with specify delays to `verilog/`. The routed block `inlat_cells_block` (`block/`), two words of eight bits built from these cells, is placed and routed by OpenROAD (`block/route.tcl`), streamed to GDS by KLayout (`block/stream.py`) and timed by OpenSTA (`block/timing.tcl`). The other leaves, the full macro with its benches and the datasheets that the specification asks for are not built yet. Each of them is an open row in `signoff/pending`.

## Requirements

These tools are used where they are installed on the machine. None of them is copied into the repository.

| Tool | Used for |
|---|---|
| Magic | layout scripts, GDS and LEF output, extraction and full DRC |
| Netgen | LVS of each layout against its schematic netlist |
| xschem | schematic netlists, in batch with the kit's xschemrc |
| ngspice | benches and characterisation |
| Icarus Verilog | compiling the generated Verilog models in the tests |
| KLayout | the template deck, through the klayout module of `$PYTHON_EXE` (or `python3`), and the kit's DRC deck in `signoff` |
| OpenROAD with OpenSTA | placement, routing and timing of the routed block, with the extraction rules of the sky130hd platform under `$FLOW_HOME` |
| Tcl 8.6 with tcltest | the package and its tests |
| GNU make | the two commands below |
| `signoff` | sign-off of every configuration |

The sky130A kit must be present under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` for its sky130hd extraction rules.

`signoff` is the project's sign-off command. It is installed on the machine and is not part of the repository. A design counts as signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failure is on the pending list `signoff/pending`, and that is not signed off.

## Commands

```
make
make test
```

`make` builds every view: schematic netlists, Magic layouts and LEF of the leaves, the word row (`make macro` builds the row alone), the GDS of each (`make gds`), the read-back of the core (`make readback`, in `build/readback`), the netlists of `signoff extract`, the Liberty libraries (`make lib`, in `build/lib`), the Verilog models (`make verilog`, in `build/verilog`, from the committed typical library) and the routed block (`make block`, in `build/block`). `lib/` and `verilog/` hold the committed copies, which `signoff run` holds equal to the rebuilt ones. Build output goes to `build/`.

`make second` runs the second simulations alone. `make test` runs the project's own tests (`tclsh tests/all.tcl`, each test file in its own tclsh, as many at once as the machine has cores; a skipped test, or a file that ends without its counts, fails the run), the second simulations among them, then the template deck on the GDS of every leaf, the word row and the routed block (`make deck`), then the read-back's audits (`make audits`: `digest-audit`, `label-audit` and `read-scan`), then the extraction study (`make study`: `feedback-report`, `hier-flat`, `hier-schematic`, `hier-flat-c`, `hier-schematic-c` and `capacitance`), and then `signoff run` on every configuration: `signoff/inlat_cells.toml` for the leaves and the routed block, and `signoff/inlat_rf8x8.toml` for the macro, which holds the read-back word row and core so far.

CI runs `.ci/run`, which installs the Debian packages that a fresh machine lacks, checks that the EDA tools and `signoff` are on `PATH`, prints `signoff/pending` and runs `make test`, with the seconds since its start at the head of every line, from which the time of each part is read.

## Differences from the specification

Where a tool or package that the specification names is not served here in that form, the nearest one is used.

- The specification's Tcl package is a plain Tcl package, loaded in Magic through its `pkgIndex.tcl`.
- The flow's `make lvs` does not work as installed, because its deck cannot read a resistor in the cells' CDL. LVS is run by Magic and Netgen through `signoff` instead.
