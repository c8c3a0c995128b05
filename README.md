# WRASP

WRASP sizes latched comparators for SAR front ends on IHP SG13G2. From a target offset, delay and energy it chooses W and L for every sg13_lv_nmos and sg13_lv_pmos of the gated-hold two-stage dynamic comparator, writes the xschem schematic and the KLayout layout, and runs the testbenches. The circuit and its offset model follow "Power Reduction of the Low Offset Dynamic Comparator with Novel Techniques" (sections 2 to 4).

The first block is the comparator at 1.2 V and 100 MHz, built from the hand-written first-cut sizes in design/comparator/sizes.toml. The sizer that will choose those sizes from the targets is not built yet.

## Set-up

On a fresh machine with the tools below, two commands are needed:

    make          # installs the package, builds the views from the committed sizes and runs the transient testbench at tt
    make check    # the test command: pytest, every view from source, signoff run, and the pending list

pytest lists as xfailed, with its reason, each test case that fails at present. Such a listed miss stays in the suite and does not fail `make check`.

`make` prints the transient figures at tt as a short table. `make check` is what .ci/run calls. `make wiring` draws and extracts the layout and prints the wiring of every net, which is what the wiring rows of the sign-off judge.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off (`signoff run signoff/comparator.toml`); its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice | simulation, with the kit's OSDI models |
| xschem | netlisting of the generated schematic |
| KLayout | the layout generator and the kit's DRC deck |
| Magic, Netgen | extraction and LVS inside signoff |
| Python 3.11 | the wrasp package |

PDK_ROOT must name the folder that holds ihp-sg13g2. The Makefile sets PDK=ihp-sg13g2 and runs every ngspice job on one thread.

## Sign-off

signoff judges the comparator after extraction at five corners (tt, ss and ff at 1.14 V to 1.26 V and -40 C to 85 C). The specification is the locked file signoff/comparator.limits.toml, which is copied from the shared lock by `make lock` and never edited. Every figure that is not met yet, and every row, cell or fault that is not built yet, stands in signoff/pending with its reason, and `make check` prints that list. A run that ends in SIGNOFF OPEN has failed only on those rows. No release is cut while the list holds a row.

## Repository

| path | contents |
|---|---|
| wrasp/ | the Python package (topology, sizes, schematic writer, wiring bench, command line) |
| design/comparator/ | sizes.toml and the generated xschem schematic and symbol |
| xschem/ | the project's xschemrc |
| layout/ | the KLayout layout generator: the floorplan and nets (comparator.py), the transistor runs and rings (devices.py), the logic rows (logic.py) and the checked drawing of metal (routing.py) |
| benches/comparator/ | ngspice testbenches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | reference manual |
| tests/ | pytest; cases/ for inputs written here, fixtures/ for files from elsewhere, faults/ for deliberate test bugs |

Netlists are read by the project's own reader in wrasp/netlist.py, which the wiring bench shares for joining continuation lines, finding the subcircuit and reading values with their scale factors. It returns the kit MOSFETs and capacitors of one subcircuit of a flat netlist from xschem or Magic, and refuses anything else with the file and line. Two parsers from PyPI were tried on both comparator netlists and not taken. spicelib 1.6.4 refuses a file of subcircuits without a closing .end, and it reads 1meg as 1e-3 and 1a as 1. eda-netlist-parser 0.1.2 keeps every value as text, takes -1a and .5f for model names, adds the cards of a second subcircuit of the same name to the first and keeps no line numbers.
