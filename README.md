# Mezadd

Full-adder bit slices for IHP SG13G2, generated from an xschem schematic, a size vector
and a short placement description; each slice is laid out by a Magic Tcl generator in one
fixed pitch-matched template, then checked with the kit's own DRC and LVS decks, extracted
and simulated in ngspice at the typical and slow corners.

Status: the slice template, the 28-transistor static mirror adder end to end, and the
verification harness (issue 2). The domino, SERF and GDI slices, the sizing loop and the
views (LEF, Liberty, Verilog, datasheets) are the next issues.

## Two commands

    make          # build and check every cell, write reports/<cell>.md, print the summary
    make test     # the tcltest suite (rebuilds from source); ends with "N passed, N failed"

Other targets: `make cells` (layouts only), `make check` (= `make`), `make clean`.
Needs the machine's tools: Magic 8.3, netgen, xschem, ngspice 45, KLayout with
`/opt/eda/bin/python`, and the kit in `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to
`/opt/pdk`; `PDK` is forced to `ihp-sg13g2` everywhere because the machine exports
`sky130A`). `.ci/run` is what CI runs: it installs what is missing by name and runs `make test`.

## What one check does (`flow/cell.tcl`)

1. xschem netlists `cells/<cell>/<cell>.sch` twice (X-cards for ngspice/netgen, M-cards for
   the KLayout deck); the size vector (`cells/<cell>/sizes.tcl`) replaces the width groups.
2. `flow/layout.tcl` computes the slice from the sized netlist and `cells/<cell>/place.tcl`;
   `flow/magic.tcl` paints it in Magic, writes `.mag` and GDS under `build/`, runs Magic's
   full DRC. Two variants per cell: even and odd (see Carry below).
3. The kit's `run_drc.py --no_density` (full rule set); the verdict is the count of items
   in the lyrdb, not the console line. Magic's count is reported beside it.
4. Magic extraction three ways (devices only; with coupling C; with R+C by `extresist`);
   netgen against the X-card netlist (pass = "match uniquely" and no property errors) and
   the kit's KLayout LVS against the M-card netlist (pass = "Comparison mode: PASS" and the
   extracted device count equal to the schematic's).
5. A 2 x 2 abutment array (bits stacked with Y-flips, columns mirrored in X) through both DRCs.
6. ngspice on the extracted C and R+C netlists and on the schematic, tt (1.20 V, 25 C) and
   ss (1.08 V, 125 C): all eight rows, worst input-to-SUM and CIN-to-COUT delay, average
   power, PDP and swing (`flow/bench.tcl` states load, slew, pattern and rate).

## The slice template (`tech/template.tcl`)

All numbers come from the kit's tech LEF, its stdcell LEF (CoreSite) and the design rules in
`tech/rules.tcl`; nothing else holds a template coordinate.

- Bit pitch = slice height = CoreSite height 3.78 um = 9 Metal1 pitches; width = whole
  0.48 um sites, so a slice is also a row cell next to sg13g2_stdcell cells.
- VDD (top) and VSS (bottom) on Metal1 rails centred on the slice edges, so a slice flipped
  in Y shares its rail with the neighbour; ntap and ptap strips (Activ with nSD/pSD and one
  contact per site) lie under the rails, in every slice.
- One P row over one N row; four Metal1 channel tracks between them carry the gate nets
  (poly contacts sit on the tracks). The space left for diffusion is split 1:2 between the
  rows, so N devices up to 0.42 um and P devices up to 0.85 um fit in one finger.
- A, B and SUM are Metal2 pins centred on the tech LEF's Metal2 grid (x = k x 0.48 um).
- CIN and COUT use one Metal2 track (a grid line) and leave at opposite edges.
- One Metal3 track (y = 2.10 um) is reserved for the domino clock; static cells leave it empty.

### Carry: even and odd slices

Bits stack in Y, and rail sharing flips every other bit. A flip keeps x but swaps top and
bottom, so with one master the CIN of a flipped bit would meet the CIN of the bit below.
The generator therefore writes two variants from the same source, differing only in the
carry track's halves: the track's bottom stub and top stub join the cell through Metal2
lanes that run over the VSS and VDD rails.

- even (placed upright): CIN enters at the bottom edge, COUT leaves at the top edge;
- odd (placed flipped in Y): COUT at its bottom edge, CIN at its top edge, which after the
  flip puts CIN at the bottom, on the COUT of the even bit below.

Bit 0 is even, bit 1 odd, bit 2 even, and so on; the 2 x 2 array in `make check` is built
that way.

## The 28T mirror slice

`cells/mirror28/`: `mirror28.sch` (28 devices, L 0.13 um, widths as groups wn wp wno wpo),
`sizes.tcl` (default 0.42 / 0.84 / 0.42 / 0.84 um), `place.tcl` (column order, tracks,
wiring). Two diffusion runs in Euler order (COUT inverter + carry mirror, then sum mirror +
SUM inverter). The report, `reports/mirror28.md`, gives area, verdicts, delays, power, PDP
and swing, and where the width goes: 17 sites (30.84 um^2) against a 16-site floor for this
column order; the difference is poly-contact pads beside the 3-stack middle gates, the SUM
contact moved onto the Metal2 grid, and rounding. Metal2 pins, the carry track and the taps
cost no width.

## Taps and LVS

Taps are drawn as substrate/well ties (Magic `psd`/`nsd`, kit layers Activ + pSD/nSD + Cont
under the rails). Neither Magic nor the kit's KLayout deck makes a device of an unlabelled
tie, so the schematics carry no `ptap1`/`ntap1` cards; both LVS tools see the ties as plain
connections of VSS and VDD.

## Tests

`tests/*.test` (tcltest), run by `tests/all.tcl`:
`template.test` (template derived from the LEF), `layout.test` (bad size vectors refused by
name; pins on grid; carry stubs), `netlist.test`, `bench.test` (pre-layout bench, a planted
netlist fault), `pdp.test` (the PDP proof from the domino paper's tables, copied by
`tests/fixtures/fetch.sh`), `cell.test` (the whole check of mirror28 plus planted faults:
a Metal1 spacing cut caught by both DRCs, the only contact of a diffusion node removed caught
by both LVS tools). The 90 nm figures of the papers are context only, never pass marks.

## Known limits and notes

- Magic's R+C (`extresist`) netlist simulates slightly faster than the C-only one although
  it holds more capacitance (also seen in toolchain.md); both are reported, the C-only one
  is the headline.
- ORFS's `make_tracks.tcl` for ihp-sg13g2 puts Metal2 tracks at a 0.42 um x-pitch while the
  tech LEF says 0.48; our pins follow the tech LEF. Pin access in a routed block is issue 6.
- Widths are one finger per device; the template caps N at 0.42 um and P at 0.85 um.
  Fingers (for the sizing loop) are not drawn yet.
