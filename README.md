# lauwin

lauwin sizes inductorless noise-cancelling LNAs by the design-window method of "Design-Window Methodology for Inductorless Noise-Cancelling CMOS LNAs" (IEEE Access, 2022). It sweeps two main variables, shades where every limit of the specification holds over the corners, and picks the operating point by its Monte Carlo weighted margin. The method is proved on SKY130 blocks: a CG-CS balun LNA taken through layout and extraction, then a Pierce crystal oscillator core.

## Getting started

On a fresh machine of the project's kind (SKY130 in `$PDK_ROOT`, with xschem, ngspice, Magic, Netgen and KLayout on the path), two commands do all the set-up and the work:

    make signoff    # build the LNA from source (netlist and layout) and sign it off
    make test       # the project's tests

Both create `.venv` first (`make setup`). `.venv/bin/lauwin model --scenario final` prints the first-order figures of one of the paper's scenarios (see `doc/model.rst`). `make netlist` renders the xschem schematic to `build/netlist/lna.spice`, and `make layout` draws `build/gds/lna.gds`, both from the sizes in `designs/lna/lna.param`. `make window` runs the design window of `designs/lna/study.toml` on the schematic and writes plots and a report to `build/window/` (see `doc/window.rst`). `.venv/bin/lauwin plot build/window/window.csv` draws a window again from its CSV, at one corner or over a narrower range, without running anything. `.venv/bin/lauwin pick designs/lna/study.toml` picks the operating point by its Monte Carlo weighted margin, and `make mc` runs a Monte Carlo at that pick (see `doc/margin.rst`). `make check` counts the licon and mcon cuts of every resistor head in the built layout, which signoff's LVS does not see. `.ci/run` installs what it needs, runs `make test`, builds the netlist and the layout, runs `make check` and the sign-off, and prints `signoff/pending`. The window, the pick and the Monte Carlo run outside CI.

## Sign-off

The project needs the `signoff` command of the machine, which judges what the project built: DRC, LVS, extraction and every row of the specification over the corners and mismatch. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, one row each with its reason.

The specification is `signoff/lna.limits.toml` (and `signoff/xo.limits.toml` for the oscillator). These files are locked copies and never edited here.

## Layout of the repository

| path | holds |
|---|---|
| `designs/lna/` | schematic `lna.sch`, sizes `lna.param`, testbenches in `benches/`, window studies `study*.toml` |
| `lauwin/` | the Python package, with the figure extractors in `lauwin/measure/` and the layout generators in `lauwin/layout/` |
| `signoff/` | sign-off configuration, locked limits, `pending` |
| `tests/` | pytest, with project-written inputs in `tests/cases/` and planted faults in `tests/faults/` |
| `doc/` | design notes, the design-review table, and study results in `doc/study/` |
