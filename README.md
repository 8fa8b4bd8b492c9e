# Avrel

Avrel is a radiation-hardened standard-cell library for IHP SG13G2. Its cells serve an asynchronous 1.2 V control core that drives 3.3 V front-end switches, so the library holds 1.2 V logic, Muller C-elements, a mutex, a handshake controller and 1.2 V to 3.3 V up-converters.

## 1. Commands

Two commands are used on a fresh machine, and both create the Python venv in .venv first when it is missing. Table 1 lists them.

| Command | Action |
|---------|--------|
| `make` | builds the cell GDS and LEF views, extracts the cells, characterises them into Liberty and Verilog models, runs the study of avr_inv_x1 and avr_buf_x2 beside the kit's cells, places and routes the block avrel_pipe under build/, and runs `signoff run signoff/avrel.toml` |
| `make test` | builds the cell GDS and LEF views, extracts the cells and runs the unit tests in tests/ with pytest, one pytest-xdist worker on each core that the process may use |

The targets that `make`, `make test` and CI call write only under build/ and into .venv. The developer target `make views` copies the built LEF abstracts, Liberty files and Verilog models into lef/, lib/ and verilog/ for a commit and is never called by `make`, `make test` or CI. The developer target `make lsup-compare` runs the comparison of the two up-converters on their extracted netlists and writes its report, doc/lsup_compare.rst, with its plots. It is not called by `make`, `make test` or CI either. The developer target `make c2-study` runs the topology study of the interlocked C-element avr_c2_x1 on its schematic beside a plain C-element and writes its report, doc/c2_study.rst, with its plot. It is not called by `make`, `make test` or CI either. `make kit-compare` extracts the kit's sg13g2_inv_1 and sg13g2_buf_2, characterises them with the library's own code and writes the study of avr_inv_x1 and avr_buf_x2 beside them to build/kit_compare/. It fails where a figure lies more than 1 % from the committed doc/kit_compare.rst or where its power check misses its hand figure, and `make` and CI's characterise stage run it after `make lib`. `make views` also copies that study into doc/kit_compare.rst with its plot. The hardening rules HR.1 to HR.4 are checked by `python -m avrel.qa.hardening`, which doc/hardening.rst describes, and signoff runs the same check through its bench hardening. The developer target `make hardening-study` runs the critical-charge searches on the extracted avr_c2_x1 and on the plain C-element, with their overhead and hand calculation, and writes section 7 of doc/hardening.rst with its plot. It is not called by `make`, `make test` or CI either. signoff runs the same searches on avr_c2_x1 at both corners through its bench qcrit (benches/qcrit.py, with avrel/qcrit.py), which holds every single-node strike to no upset up to 1 pC. signoff's rebuilt check compares each committed view with the one just built. The Liberty files in lib/ and the specify blocks of the models in verilog/ are written by the characteriser in avrel/characterise, which doc/characterise.rst describes. `make clean` removes build/.

## 2. Sign-off

`signoff` is a tool that the project needs and that is not part of the repository. It must be on PATH. The last line of its output is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every check that failed is listed with its reason in signoff/pending.

The Makefile exports PDK=ihp-sg13g2, because ngspice finds the kit's models only through that variable.

## 3. Set-up

`make setup` creates .venv with Python 3.12 and installs uv into it with pip. uv then installs the pinned packages of requirements.txt and, last, ihp-gdsfactory with --no-deps. Under pyenv, the newest installed 3.12 is selected when PYENV_VERSION is not set.

Table 2 lists the versions of the main packages.

| Package | Version | Pinned in |
|---------|---------|-----------|
| Python | 3.12 (pyenv's 3.12.1) | the machine |
| uv | 0.13.15 | Makefile |
| gdsfactory | 9.51.0, exact pin | requirements.txt |
| ihp-gdsfactory | 2.0.1, installed with --no-deps | Makefile |
| klayout (Python module) | 0.30.12 | requirements.txt |
| pytest | 9.2.0 | requirements.txt |
| pytest-xdist | 3.9.0 | requirements.txt |
| execnet (used by pytest-xdist) | 2.1.2 | requirements.txt |

The architecture names gdsfactory 9.51.x and ihp-gdsfactory 2.0.1. PyPI serves every exact version pinned here, so no stand-in is needed.

Each cell generator in avrel/cells returns a gdsfactory Component, and avrel/build.py writes its GDS with gdsfactory, without gdsfactory's metadata. The parts come from three sources:

- ihp-gdsfactory gives the MOS devices. Each is one finger of ihp.cells.nmos, pmos or nmos_hv, flattened into the cell without the PCell's port markers. avrel/draw calls ihp.PDK.activate() before any component is made, because gdsfactory otherwise reads the PDK variable (ihp-sg13g2 for ngspice) as a module name. The sg13g2_* functions of ihp.cells.stdcells, which the package loads on import, are never called.
- klayout.db on the project's layer map (avrel/tech.py, the kit's layer names and GDS numbers) draws into the component's cell where ihp-gdsfactory falls short, each place for the reason given here.
  - Rings and taps, with their contacts on the template grid: the package's ptap1 and ntap1 refuse Activ below 0.78 um, and its ntap1 draws nSD, which the kit's LVS does not take as an ntap1. The rings are 0.30 um of Activ.
  - Gate contacts: the package's via_stack from GatPoly to Metal1 draws a square Metal1 pad with 0.07 um around the contact. Its Metal1 would need 0.02 um more of the band to keep M1.b to the PCell's source and drain Metal1, which the own contact keeps with M1.c1 end caps along the wire only.
  - Via1 and Via2, in the island test layout, in the up-converters (their Metal2 tracks and VDDH stacks, avrel/draw/tracks.py) and in the Metal2 channel of avr_c2_x1 (avrel/draw/channel.py): via_stack draws 0.26 um vias, and V1.a and Vn.a allow 0.19 um only.
  - pSD over the PMOS row of avr_c2_x1: the PCells' pSD regions end 0.09 um and 0.16 um apart across two breaks of the row, under pSD.b (0.31 um), so one box covers the row.
  - The sg13_hv_pmos of the 3.3 V island, alone or as series devices on one Activ: the PCell's ThickGateOx puts the island's VDDH ring tap under rule NW.e1 (doc/template.rst, section 7).
  - Rails, wires, pins and the P-band NWell are plain rectangles of the cell.
- gdsfactory holds each cell as a component and writes the GDS.

Importing gdsfactory and ihp-gdsfactory is slow, and it is paid once per process: `make gds` builds every cell in one process. `make setup` therefore installs the packages with their bytecode compiled into the venv, and the Makefile sets PYTHONDONTWRITEBYTECODE so that nothing else is written. On this machine (2026-12-19), `import gdsfactory, ihp` took 11 s to 13 s in four runs with the compiled bytecode and 31 s to 39 s in five runs without it. gdsfactory makes a scratch folder under TMPDIR, and matplotlib, which it imports, a font cache under MPLCONFIGDIR, so the Makefile points both under build/. tests/test_makefile.py checks that `make gds lef` writes nothing into an empty HOME or TMPDIR.

tests/test_tech.py reads the package's layer map (layers.yaml) as a data file and checks the layer numbers of avrel/tech.py against it and against the kit's own KLayout layer properties.

## 4. Continuous integration

.ci/run works from a fresh clone and needs nothing in HOME. It installs the Debian packages it uses when they are missing, creates the venv with `make setup`, and then runs the parts of `make` and `make test` as six stages: views (`make gds lef`), extract (`make extract`, which runs `signoff extract`), test (`make test`), characterise (`make lib verilog kit-compare`), block (`make block`, which places and routes avrel_pipe) and signoff (`make signoff`). The test stage runs after extraction, because the second simulation of each reported figure runs on the extracted netlist that the figure came from (build/extracted/CELL.spice). A test that needs such a netlist fails when it is missing, with a message that names the netlist and `make extract`, and never falls back to the schematic. Each stage calls make with -o for the targets of the stages before it, so that none runs twice, and tests/test_ci.py checks this order with make's dry run. Each stage prints its wall time. The run fails when a stage fails or when the verdict is neither SIGNOFF PASS nor SIGNOFF OPEN, and it ends by printing signoff/pending.

Table 3 lists the tools that must be on PATH.

| Tool | Use |
|------|-----|
| signoff | sign-off |
| klayout, magic, netgen | layout checks that signoff runs |
| ngspice | simulation and characterisation |
| iverilog, sta, yosys | Verilog models and Liberty files, read by signoff |
| openroad | placement and routing of the block avrel_pipe |
| python3.12 | venv |
| python3 with the klayout module | the bench hardening, which signoff runs with the system's python3 |
