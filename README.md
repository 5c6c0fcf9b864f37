# ember-carry

ember-carry is a small standard-cell library for the IHP SG13G2 process, built on the low-voltage devices (sg13_lv_nmos and sg13_lv_pmos) at 1.2 V. Its cells serve the carry-save adder array of a decimation filter and the pipeline latches around it. In that array the gap between the sum and carry arrivals of a full adder, and the way latch and adder delays move with the data, set the clock period, so the cells are sized for those figures.

Each cell is generated from one Python source, which writes every view of it: the CDL schematic, the GDS layout, the LEF abstract, the Verilog model, Liberty from the project's own ngspice runs, and a one-page datasheet. The `signoff` command judges the result.

## Requirements

The following must already be installed on the machine:

| Tool | Used for |
|---|---|
| IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`) | device models, DRC and LVS rules, the kit's own cells for comparison |
| ngspice | characterisation and benches |
| Magic | parasitic extraction |
| Netgen | LVS |
| KLayout | GDS handling and DRC |
| OpenROAD | placement and routing of the proof blocks |
| Yosys | the proof block flow |
| Icarus Verilog | simulation of the Verilog models |
| `signoff` | sign-off of the cells and blocks |

Python 3.12.1 must be installed with pyenv under `$PYENV_ROOT`. You can point `PYTHON312` at another 3.12.1 interpreter instead. The first build also needs access to the Python package index.

## Building the library

Run `make` from the repository root. On a fresh checkout it first sets up its own environment. It creates `.venv` with Python 3.12.1 from pyenv, installs uv into it, installs the pinned packages of `requirements.lock` with uv, and then installs ihp-gdsfactory 2.0.1 with `--no-deps`. The set-up is repeated only when `requirements.lock` changes. Tool caches are kept under `build/`, so the build also works with an empty home folder.

`make` then writes every view into `build/` and leaves the committed views alone. It draws the cells, extracts them with `signoff extract`, characterises them in ngspice at the tt and ss corners (`make lib`), runs ember_fadb_1 on slow silicon at 1.08 V and 25 C against the ss Liberty (`make bound`), characterises the nearest kit cells (sg13g2_inv_1, sg13g2_buf_1, sg13g2_mux2_1 and sg13g2_dlhq_1) with the same code at both corners (`make kitref`), runs the latch bench at the slew and load where each latch's Liberty gives its largest clock-to-Q mismatch (`make grid`), runs the adder and latch benches on the extracted netlists (`make benches`), and writes the datasheets (`make datasheets`). Each stage prints its wall time, and characterisation also prints its run count and CPU time. A stage runs again only when its inputs change, and `make clean` starts over. The Characterisation page under `doc/` gives the tables and their definitions.

The library is characterised and verified at 25 C and 125 C only. On slow silicon at -40 C the sum of ember_fadb_1 fails to settle within a 4 ns clock cycle.

`make size` runs the sizing loop of ember_fadb_1 (or of the cell named by `SIZE_CELL`) on the extracted layout of every candidate: each candidate is drawn into a folder of its own, checked in signoff's drc, extracted with `signoff extract` through `signoff/candidate.toml` and checked for its widths before it is simulated. It writes its trajectories to `reports/sizing_*.csv` and the final widths to `ember/cells/fadb_widths.py`, which the cell sources read, and fails without writing widths if its end check finds a better neighbour. The run that wrote the reports took 2493 s on 8 cores, with 89 of its runs from the cache of two earlier attempts that were stopped. In all, the two loops with their end checks took about 33 minutes, and the restoring-stage step with its end check about 33 more. It resumes from its cache in `build/sizing/cache/` after a stop. `make size SIZE=--schematic` runs the paper's loop on schematics instead. The mirror adder takes two runs: `make size SIZE_CELL=ember_famir_plain` runs the paper's loop on the 28-transistor mirror adder and `make size SIZE_CELL=ember_famir_1` then sizes the three carry inverters of ember_famir_1. Both write `ember/cells/famir_widths.py`. On 8 cores, shared with other runs, the loop took 3,976 s and the stage step 968 s, with 24 of its runs from the cache of a first attempt that judged the largest of its figures and was stopped after about 23 minutes. Neither `make`, `make check` nor CI runs it. The Sizing page under `doc/` describes it.

`.venv/bin/python -m ember.benches.latch_sizing` draws, extracts and measures the sizings of ember_latp_1 that the Sizing page lists and writes them to `reports/sizing_latp.csv`. It needs the extracted sg13g2_dlhq_1 that `make` writes, and neither `make`, `make check` nor CI runs it.

`.venv/bin/python -m ember.cells.changed` draws every change of one drain, gate or source of ember_latp_1 and ember_fadb_1, runs signoff's drc and lvs on each change that the generators draw, and writes the counts and the drawn changes to `reports/changed_netlists.csv`. It took about three minutes on four workers, and neither `make`, `make check` nor CI runs it. The section Changed netlists of the Row template page under `doc/` describes what the generators refuse.

`make place` runs the placement search for short nets of ember_fadb_1, ember_famir_1 and ember_famir_plain (`python -m ember.place CELL`, which takes the cell from the library and the search from `ember/layout/placement.py`) and writes each cell's order of device groups to `ember/cells/CELL_order.py` (for example `fadb_order.py`), which the cell then draws. It takes about a minute, and neither `make`, `make check` nor CI runs it, so a rebuild always draws the committed order. The section Device groups and the placement search of the Row template page under `doc/` describes it.

`make history` runs the adder benches fa64_fadb, fa64_famir and fa64_kit over a sequence of 4,099 states in which every run of four input states appears once, so that every transition follows every pair of states, at tt and ss. Each run goes whole in one ngspice process, and as many run side by side as the available memory holds by the peak of the same bench in `make benches`. It writes `reports/history_BENCH_CORNER.csv`, which names the digests of the extracted netlists and the deck it ran on, and a test fails when those differ from the build's, so you must run it again after you change an adder or its bench. The run that wrote the committed reports of fa64_fadb and fa64_kit took 1,811 s on 8 cores, four runs side by side, each peaking at about 258 MB. The reports of fa64_famir come from the recipe of `make history` for that bench alone (`.venv/bin/python -m ember.benches.history --out build --reports reports --only fa64_famir`), two runs side by side, which took 2,141 s, each peaking at 259 MB. Neither `make`, `make check` nor CI runs it. The section The gap over the histories of the Benches and figures page under `doc/` describes it.

`make adders` writes the tables of the Adder comparison page under `doc/` (`doc/adders_figures.rst`) from the results of `make benches`, with the commit of the run that made each column. It takes about a second, and neither `make`, `make check` nor CI runs it, so you must run it and commit the tables after you change an adder. A test fails when the committed tables differ from the figures of the build.

`make wiring` reads the extracted netlist of each logic and latch cell and writes `reports/wiring_CELL.csv`, with the wiring capacitance, the zero-bias junction capacitance and the gate count of each net. It runs in about a second after the extraction, and neither `make`, `make check` nor CI runs it. The page Wiring and junction load under `doc/` gives the formula and its check against ngspice.

`make study` extracts the bare 16-transistor core of ember_fadb_1 with Magic and measures it as the paper does: the swing of its 4T XOR and XNOR, a four-stage chain with and without buffers, the parts of the slowest step of the whole cell and the history of H and HB. It writes `reports/study_db.csv` in about two minutes, and neither `make`, `make check` nor CI runs it. The page Study of the unbuffered DB core under `doc/` gives its figures.

After you change a cell, run `make update-views` to copy the built views, Liberty and datasheets into their committed folders, and commit them with the change. The rebuilt check of sign-off compares every committed view with the copy just built, so a stale view fails sign-off.

The cells are drawn through gdsfactory, on the layers of the ihp-gdsfactory 2.0.1 PDK, and each cell is also a gdsfactory component with its pins as ports. In your own gdsfactory session, `ember.component("ember_inv_1")` returns the inverter and makes the ihp-gdsfactory PDK the active one. If ihp-gdsfactory cannot be imported, or lacks a layer that the cells draw, the library draws through klayout.db on its own map of the SG13G2 layer table and says so on standard error. Tests check that both maps agree on every drawn layer and that both ways give the same shapes. Two builds give the same GDS bytes. The Drawing section of the Row template page under `doc/` says more.

`make pictures` writes a PNG of each cell's layout, in the kit's layer colours, to `build/pictures/` for the datasheets. The pictures are not committed.

## Testing and sign-off

`make check` builds what is missing, runs the pytest tests and then `signoff run` on `signoff/central.toml`, `signoff/ember.toml` and `signoff/kitref.toml`, each as a whole, on the views just built. Last, it runs the tests in `tests/after_signoff`, which compare the bench figures of `make benches` with those in the sign-off reports. The central configuration holds the central cells, and later the proof block core6, and it runs first. The kitref configuration judges the kit twin against the kit's own Liberty, which validates the characteriser. What is not built yet stands on the pending list. A run takes minutes, and its report is written to `build/signoff/NAME/report.json`.

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that every failing item is on the pending list in `signoff/pending`, a row each with its reason, and the library is not signed off yet. Note that `make check` succeeds on an open result, so you must read the last line. `SIGNOFF FAIL` and `SIGNOFF ERROR` make it fail.

CI runs `bash .ci/run` from the repository root. The script installs any missing system packages, checks that the tools above are on the PATH, runs `make` and then `make check`, and prints the pending list and the time of each stage.

## Repository

| Folder | Contents |
|---|---|
| `ember/` | Python sources: cell template, layer map, layout primitives, the channel router and the placement search (`ember/layout/`), one module per cell (`ember/cells/`), view writers, datasheets and gdsfactory components (`ember/views/`), the characteriser with its constraint search for latches (`ember/char/`), the adder and latch benches and their figures (`ember/benches/`), the sizing loop with a plan for each sized cell (`ember/sizing/`) and the wiring report (`ember/wiring.py`) |
| `benches/` | ngspice benches: the tap's rail bench, the adder and latch benches of the specification (written by `python -m ember.benches --write benches`) and the sizing benches of ember_fadb_1 |
| `reports/` | trajectories of the sizing loop, written by `make size`, the two-state history runs of `make history`, the figures of `make study`, the per-net loads of `make wiring`, the changed-netlist probe and the figures of ember_fadb_1 before the re-size, which its datasheet reads |
| `cdl/` | committed CDL netlists |
| `lef/` | committed LEF abstracts |
| `verilog/` | committed Verilog models, with path delays from the typical Liberty |
| `lib/` | committed Liberty for tt (1.20 V, 25 C) and ss (1.08 V, 125 C) |
| `datasheets/` | committed datasheets, one per characterised cell |
| `signoff/` | sign-off configurations, the locked limits and the pending list |
| `tests/` | pytest tests with their inputs, fixtures and planted faults |
| `doc/` | design documents: the cell template, ember_fadb_1, ember_famir_1, ember_latp_1, the adder comparison, sizing, benches, characterisation, wiring and junction load, and the design review |
| `build/` | everything built, such as GDS, extracted netlists and sign-off reports, never committed |
