# Avrel

Avrel is a radiation-hardened standard-cell library for IHP SG13G2. Its cells serve an asynchronous 1.2 V control core that drives 3.3 V front-end switches, so the library holds 1.2 V logic, Muller C-elements, a mutex, a handshake controller and 1.2 V to 3.3 V up-converters.

## 1. Commands

Two commands are used on a fresh machine, and both create the Python venv in .venv first when it is missing. Table 1 lists them.

| Command | Action |
|---------|--------|
| `make` | builds the cell GDS and LEF views under build/ and runs `signoff run signoff/avrel.toml` |
| `make test` | runs the unit tests in tests/ with pytest |

The targets that `make`, `make test` and CI call write only under build/ and into .venv. The developer target `make views` copies the built LEF abstracts into lef/ for a commit and is never called by `make`, `make test` or CI. `make clean` removes build/.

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

The architecture names gdsfactory 9.51.x and ihp-gdsfactory 2.0.1. PyPI serves every exact version pinned here, so no stand-in is needed.

ihp-gdsfactory is installed for the set-up that the architecture names, but no module of it is imported. Importing any part of the package runs its package initialisation, which imports the kit's standard cells (ihp.cells.stdcells), and the project never uses those. Taps, rings and devices are therefore drawn with klayout.db, and no generator imports gdsfactory either. The package's layer map (layers.yaml) is read as a data file by tests/test_tech.py, which checks the layer numbers of avrel/tech.py against it and against the kit's own KLayout layer properties.

## 4. Continuous integration

.ci/run works from a fresh clone and needs nothing in HOME. It installs the Debian packages it uses when they are missing, creates the venv with `make setup`, and then runs `make test` and `make`. Each stage prints its wall time. The run fails when a stage fails or when the verdict is neither SIGNOFF PASS nor SIGNOFF OPEN, and it ends by printing signoff/pending.

Table 3 lists the tools that must be on PATH.

| Tool | Use |
|------|-----|
| signoff | sign-off |
| klayout, magic, netgen | layout checks that signoff runs |
| ngspice | simulation |
| python3.12 | venv |
