# Gulrow

Gulrow is a Python library of laygo2 templates, grids and primitives for the
low-voltage MOS devices of the IHP SG13G2 kit (ihp-sg13g2) at 1.2 V, and of the
SRAM read-path blocks built from them. Each block is generated from one
parameter file into a SPICE netlist and a GDS layout, so a device size is
written once.

The first block is a latch sense amplifier with an inverting output stage on
each side, pitch-matched to two 3.36 um columns. Its specification holds DRC, LVS, area
and pitch, and offset, delay, energy, static current and supply-step rows at
five corners after extraction. The second block is the 6T bitcell of
Release 2, one 3.36 um column wide, drawn under the kit's logic rules with
its own ties, with hold and read noise margin and write trip benches
(doc/bitcell.rst). The rows not met yet are listed in
`signoff/pending`.

## 1. Getting started

On a fresh machine, two commands are needed. Each one first makes the virtual
environment `.venv` with the Python packages of `pyproject.toml`, if it is not
there yet.

| Command | Result |
|---|---|
| `make` | builds every layout and netlist from source into `build/` |
| `make test` | runs the tests |

`make netlist` copies the rebuilt netlists into `netlist/`, where they are
committed. `make clean` removes `build/`.

Longer runs are kept outside CI. `make sizing` runs the sizing flow of
the sense amplifier, the bitcell and the column periphery on the schematic and writes CSV files, plots and a report
under `build/sizing/` (doc/sizing.rst). `make mc RUNS=N SEED=S` runs N offset
samples of the extracted cell, one ngspice process a core, and prints mean,
sigma and abs(mean) + 3 sigma beside the threshold spread of the latch NMOS
pair; `SCHEMATIC=1` runs the schematic instead, and `NOMINAL=1` prints only
the offset without mismatch, one search at tt. `make bitcell-mc RUNS=N
SEED=S` runs N read-margin samples of the extracted bitcell at tt and prints
the lowest margin, the mean and the sigma (doc/bitcell.rst, section 5).
`make crossings` runs the sense bench and the bitcell benches on the
extracted cells at the corner crossings that Gulrow Architecture names
(sections 1.1 and 7.2), which are not the whole operating range
(doc/sense_amp_crossings.rst, doc/bitcell.rst, section 6); `PARTS=sense` or
`PARTS=bitcell` runs one of them. `make compare` runs the latch and the
current-mirror differential amplifier on the same bitline model at all five
corners and prints one table of delay, energy, static current and offset
(doc/sense_amp.rst, section 7). `make compare-bitcell` runs the bitcell
benches on the bitcell and on the same circuit at the kit cell's sizes
(doc/bitcell.rst, section 4.1). `make column` runs the write-then-read
pattern on a column pair of the extracted cells at the five corners, one
ngspice process a core, and prints errors, split, precharge time, write
level and read-mux current for each; `SCHEMATIC=1` runs the committed
netlists instead (doc/column.rst).
`make coupling` prints the coupling of each latch net to BL and BLB in the extracted cell and the charge that the firing edge couples into each at tt, and fails when a difference is past its limit.
`make sizes` builds the sense amplifier at
both ends and the middle of every accepted device range, each under
`build/sizes/`, and passes only if DRC and LVS pass on all of them (Sense
Amplifier Floorplan, section 7).

`make check-structure` reads every GDS under `build/gds/` and fails unless one
guard ring surrounds every device, broken only at the well boundary, and a
dummy gate stands at each end of the matched pair. `make test` builds the
cells and runs it before the tests.

## 2. Sign-off

The project needs the `signoff` command on the PATH, together with ngspice,
Magic, KLayout and Netgen.
`make signoff` runs `signoff run signoff/sense_amp.toml`,
`signoff run signoff/bitcell.toml` and `signoff run signoff/array8x8.toml`
on what `make` has built. Only a last line of `SIGNOFF PASS` is signed off. A last line of
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, which holds the items that are still open, one row each
with its reason.

`.ci/run` is the CI job. It installs what it uses, runs `make test`,
`make` and `make coupling`, then runs `signoff run signoff/sense_amp.toml`,
`signoff run signoff/bitcell.toml` and `signoff run signoff/array8x8.toml`
on the result, fails when any of them fails,
and prints `signoff/pending`.
