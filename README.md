# Mezadd

Full-adder bit slices for IHP SG13G2, generated from an xschem schematic, a size vector
and a short placement description; each slice is laid out by a Tcl generator painted in
Magic in one fixed pitch-matched template, then checked with the kit's own DRC and LVS
decks, extracted and simulated in ngspice at the typical and slow corners.

Four topologies: the 28T static mirror adder (`mirror28`), the 27T domino adder
(`domino27`), the 10T SERF adder (`serf10`) and the hybrid-GDI 10T adder (`gdi10`).
Reports: `reports/summary.md` (side by side), `reports/<cell>.md`, and from the sizing loop
`reports/sweep.md` (winners beside the kit composition) and `reports/pareto_<cell>.csv`.
Library views (`make views`, folder `lib/`): `lib/cells.tcl` names the library cells (the
sizing loop's winners and mirror28 at two drive strengths), `lib/mezadd.lef` (LEF abstracts of
both carry variants, checked pin by pin against the layouts), `lib/mezadd.v` (Verilog models),
`lib/datasheets/<cell>.md`. The 4-bit ripple stack of every topology (`flow/stack.tcl`, one
GDS, bits alternately even and Y-flipped odd, carries joined by abutment, a Metal1 power comb
outside the slices joining the rails) is DRC clean in both tools and matches in both LVS tools
against a 4-bit netlist made from the cell's xschem netlist; it is part of every cell test. The
mirror28 stack is also extracted (hierarchically, with coupling C) and simulated: 0111+0001 and
1111+0001 at tt and ss, with the ripple delay; a stack built without the odd variant (carry
chain cut) must fail that simulation; the other topologies' stacks are simulated too (they do
not ripple correctly, see Known limits). Liberty at typ and slow comes from our own
characterizer (below).

## Two commands

    make          # build and check every cell, write reports/, print the summary (about 4 min on 8 cores)
    make test     # the tcltest suite, rebuilding from source; ends with "N passed, N failed"

Other targets: `make cells` (layouts only), `make check` (= `make`), `make drc`, `make lvs`,
`make array`, `make sim` (one check on every cell), `make sweep` (the sizing loop, `BOUND=1.10`),
`make liberty` (the library's Liberty, typ and slow), `make views` (Liberty, then library LEF,
Verilog, datasheets), `make bench` (speed of the loop), `make clean`;
`CELLS="mirror28"` narrows the cell targets. Needs the machine's tools: Magic 8.3, netgen, xschem, ngspice 45, KLayout with
`/opt/eda/bin/python`, Icarus Verilog, and the kit in `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT`
defaults to `/opt/pdk`; `PDK` is forced to `ihp-sg13g2` everywhere, because the machine exports
`sky130A`). `.ci/run` is what CI runs: it installs what is missing by name and runs `make test`.

## What one check does (`flow/cell.tcl`)

1. xschem netlists `cells/<cell>/<cell>.sch` twice (X-cards for ngspice/netgen, M-cards for
   the KLayout deck); the size vector (`cells/<cell>/sizes.tcl`) replaces the width groups.
   A bad vector (not a number, below 0.15 um, wrong length, wider than the template's row)
   is refused with a message naming the group and the value.
2. `flow/layout.tcl` computes the slice from the sized netlist and `cells/<cell>/place.tcl`
   (pure Tcl geometry); `flow/magic.tcl` paints it in Magic, writes `.mag` and GDS under
   `build/`, runs Magic's full DRC. Two variants per cell: even and odd (see Carry below).
3. The kit's `run_drc.py --no_density` (full rule set); the verdict is the count of items
   in the lyrdb, not the console line. Magic's count is reported beside it, and a
   disagreement is marked in the report.
4. Magic extraction three ways (devices only; with coupling C; with R+C by `extresist`);
   netgen against the X-card netlist (pass = "match uniquely" and no property errors) and
   the kit's KLayout LVS against the M-card netlist (pass = "Comparison mode: PASS" and the
   extracted device count equal to the schematic's).
5. A 2 x 2 abutment array (bits stacked with Y-flips, columns mirrored in X) through both DRCs.
6. ngspice on the extracted C and R+C netlists and on the schematic, tt (1.20 V, 25 C) and
   ss (1.08 V, 125 C), one bench for every cell (`flow/bench.tcl` states load, slew, pattern,
   rate and thresholds): all eight rows, worst input-to-SUM and CIN-to-COUT delay, average
   power, PDP, energy per cycle, the energy drawn from the input sources, and swing with a
   verdict.

## The slice template (`tech/template.tcl`)

All numbers come from the kit's tech LEF, its stdcell LEF (CoreSite) and the design rules in
`tech/rules.tcl`; nothing else holds a template coordinate.

- Bit pitch = slice height = CoreSite height 3.78 um = 9 Metal1 pitches; width = whole
  0.48 um sites, so a slice is also a row cell next to sg13g2_stdcell cells.
- VDD (top) and VSS (bottom) on Metal1 rails centred on the slice edges, so a slice flipped
  in Y shares its rail with the neighbour; ntap and ptap strips (Activ with nSD/pSD and one
  contact per site) lie under the rails, in every slice (no slice is tapless).
- pSD over the P row is one rectangle across the whole slice (n-well bottom to pSD.d1 short of
  the ntap strip), added to the GDS by `flow/implant.py`: Magic grows pSD from each P
  diffusion and recedes at the row ends, which left a pSD.b notch against an abutted kit cell.
  `tests/abut.test` butts every library macro against kit cells (inv_1, decap_4, nand2_1,
  fill_1, dfrbpq_1) in two rows sharing VDD: zero run_drc.py items; without the rectangle pSD.b
  fails (its planted fault).
- One P row over one N row; four Metal1 channel tracks between them carry the gate nets
  (poly contacts sit on the tracks). The space left for diffusion is split 1:2 between the
  rows, so N devices up to 0.42 um and P devices up to 0.85 um fit in one finger; a wider
  device is drawn as parallel devices (`m` in the schematic).
- A, B and SUM are Metal2 pins centred on the tech LEF's Metal2 grid (x = k x 0.48 um);
  where a pin is a contact's own strap, the generator widens the junction left of it.
- CIN and COUT use one Metal2 track (a grid line) and leave at opposite edges.
- One Metal3 track (y = 2.10 um) is the domino clock: the CLK pin runs across the whole
  domino slice; static slices leave it empty. The domino also uses Metal3 inside the slice
  for three long nets (f, kb, A).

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

## The cells

A topology is data: `cells/<cell>/<cell>.sch` (xschem), `sizes.tcl` (width groups and the
default vector), `place.tcl` (column order, channel tracks, wiring in template coordinates)
and `<cell>.v` (Verilog with specify blocks). `cells/CIRCUITS.md` lists every device.

- **mirror28**: two diffusion runs in Euler order. 17 sites against a 16-site floor for its
  column order; `reports/mirror28.md` says where the width goes.
- **domino27**: a five-transistor pass XNOR makes K = XNOR(B, CIN); MP11 (gate cb, B-K)
  completes its CIN-controlled pass device into a transmission gate so K is full swing (a
  level restorer gated by kb was tried first and restored too slowly after extraction at ss);
  kb and ab inverters; two footed domino stages (precharge PMOS, weak keeper, four evaluate
  NMOS, output inverter) share one footer, drawn as two parallel devices (m = 2), which also
  keeps the count at 27. Outputs are 0 while CLK is low. 29 sites.
- **serf10** and **gdi10**: 11 sites each. Both pass levels through single transistors and
  lose a threshold on several rows at 1.2 V: both come out **REJECTED** on swing, at both
  corners, before and after layout; their reports list the weak rows and levels. The GDI
  cell's bulks sit on the rails (VSS for NMOS, VDD for PMOS) because the substrate and the
  n-well are shared by every slice; the paper's GDI ties each bulk to its P/N input, so here
  every pass device also carries body effect and loses more than the paper's.

The swing threshold is one number, `swing_min` in `flow/bench.tcl` (0.9: every level within
10 % of its rail on all eight rows).

## The sizing loop (`flow/sweep.tcl`, `make sweep`)

Size vector zero is the domino paper's rule re-scaled to SG13G2: NMOS W = Lmin = 0.13 um, raised
to the kit's minimum W of 0.15 um, and PMOS W = 2 Lmin = 0.26 um. Candidates scale it by 1, 1.6,
2.4 and 3.2 (each group capped at its row limit; groups a cell lists in `hold`, like the domino
keeper, stay at their default), plus the cell's default vector. Every candidate runs the real
pipeline in its own process and folder (`flow/candidate.tcl`: even slice, Magic DRC,
run_drc.py, extraction, netgen and KLayout LVS, the extracted bench at tt and ss), as many at
once as half of `nproc`, and is cached by its vector. A candidate that fails DRC, LVS, a row
or the swing verdict is kept in the table with its reason, never measured as if it passed.

The winner of a topology is the least-area candidate whose ss worst delay is at most `BOUND`
times the static reference (mirror28 at its default vector, in the same run) and, with
`--ebound`, whose tt energy per cycle is at most that; ties go to the lower ss delay, then the
lower tt energy, then the vector as text, so two runs pick the same winner (a test). The kit
composition beside it (`flow/kit.tcl`: 2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1,
45.36 um^2 from the kit's LEF) is measured with the same bench on Magic extractions (coupling C) of the kit cells' own
layouts, read from the kit's GDS at run time: the same post-layout path as ours (no wiring
between its four cells is added, which favours the kit slightly). Plots (gnuplot, area against ss delay, the winner and
the bound marked) go to `build/sweep/`.

Width hardly moves with W here: devices are one finger and the x positions do not depend on W,
except that devices narrower than a contact need dogbone junctions, which widen the slice.
Fingers (a real area/speed trade) are not drawn yet.

## Taps and LVS

Taps are drawn as substrate/well ties (Magic `psd`/`nsd`, kit layers Activ + pSD/nSD + Cont
under the rails). Neither Magic nor the kit's KLayout deck makes a device of an unlabelled
tie, so the schematics carry no `ptap1`/`ntap1` cards; both LVS tools see the ties as plain
connections of VSS and VDD.

## Tests

`tests/*.test` (tcltest), run in parallel by `tests/all.tcl`:
`template.test` (template derived from the LEF), `layout.test` (bad size vectors refused by
name; pins on grid; carry stubs), `netlist.test` (every schematic card against
CIRCUITS.md), `bench.test` (pre-layout benches, swing verdicts, planted netlist faults),
`liberty_kit.test` (the characterizer re-characterizes the kit's inv_1 and xor2_1 from the kit's
netlists at typ and slow: every delay/transition entry within 0.80-1.20 of the kit's Liberty,
table means within 0.90-1.10, input capacitances within 0.80-1.20; a wrong-cell comparison is
caught), `liberty.test` (the committed Liberty equals a fresh characterization; OpenSTA reads it
with the kit's without a warning and finds a path through every arc; every macro, odd ones from
their own extraction, re-simulated at one table point within 10 %; a halved delay is caught),
`verilog.test` (Icarus: all eight rows per model, both clock phases of the domino model,
damaged models caught), `pdp.test` (the PDP proof from the domino paper's tables, copied by
`tests/fixtures/fetch.sh`: 0.3922 uW x 50.654 ns = 19.87 fJ and the text's 18.866 flagged),
`kit.test` (the kit composition), `kitxor.test` (no slice equals a kit cell: Activ, GatPoly
and Metal1 XORed against every sg13g2_stdcell cell of the same width; a renamed kit copy is
caught), `abut.test` (every macro butted against kit cells in two flipped rows: run_drc.py zero),
`block.test` (the routed blocks: DRC zero, LVS PASS, every library cell placed, slack >= 0 at typ),
`targets.test` (the targets list current and well formed, a missing report kept as not met, a
skipped test failing the run, release refused while a row is unmet and accepted on an all-met copy),
`views.test` (committed LEF and Verilog equal the
regenerated ones, every LEF macro against its layout, OpenROAD and Icarus read them, a pin
moved off its shape and a wrong SIZE caught), `sweep.test` (the choice rule and Pareto front, bad
input refused by name, a broken candidate kept beside a good one, two runs picking the same
winner), and one `cell_<cell>.test` per topology (the whole check from source). Planted faults on
layout copies: a Metal1 spacing cut caught by both DRCs; the only contact of a diffusion
node removed, caught by both LVS tools; in the domino, the K node's via cut and the
precharge PMOS's drain contact removed, each caught by both LVS tools. The 90 nm figures of
the papers are context only, never pass marks.

## Liberty (`flow/liberty.tcl`, `flow/libchar.tcl`, `make liberty`)

Our own Tcl + ngspice characterizer (no available characterizer models a domino cell; see
../shared/toolchain.md). The kit's conventions, read from its Liberty: 7 x 7 NLDM tables on its
index (input transition 0.0186-2.5074 ns, load 0.001-0.3 pF), delay 50 %-50 %, transition
20-80 %, units pF/ns/pW, corners typ (mos_tt, 1.20 V, 25 C) and slow (mos_ss, 1.08 V, 125 C),
libraries `mezadd_typ_1p20V_25C` / `mezadd_slow_1p08V_125C` in `lib/mezadd_typ.lib` and
`lib/mezadd_slow.lib`. Input edges are a kit inverter's output edge (measured once per corner)
time-scaled to each index slew: a linear ramp, tried first, put inv_1's fastest fall transition at
0.79 x the kit's. Each library cell's even macro is extracted by Magic (coupling C) and
characterized: every input with every state of the others that toggles an output is an arc with
its `when` and unateness (12 per static full adder for SUM, 6 for COUT), internal power (the whole
event's energy on SUM, which toggles on every input edge; COUT carries timing only, so nothing is
counted twice), leakage in all 8 states, pin capacitance over the input's own edge. The odd macro
gets the even one's tables (the tests re-simulate it from its own extraction). The domino is a
clocked cell: CLK `clock : true`, rising_edge (evaluate) and falling_edge (precharge) arcs,
setup_rising and hold_falling of A/B/CIN found by sweeping the data edge (coarse 40 ps, then
2 ps), min pulse widths, CLK internal power; its datasheet explains the model. The library
Verilog (`lib/mezadd.v`) takes its specify values from the typ Liberty. A full run takes about
7 minutes on 8 cores (each corner's runs in parallel, `nproc` at once).

## Routed blocks (`block/`, `make block`)

An 8-bit registered ripple adder (`add8`) and a 4x4 registered array multiplier (`mul4`) whose
full adders are our cells (every library macro used at least once; kit registers on the falling
clock edge capture the domino's evaluation, and the domino takes its inputs from registers only),
each beside a kit-only twin of the same RTL, through OpenROAD-flow-scripts on ihp-sg13g2 with our
LEF, typ and slow Liberty and GDS (`block/flow.tcl`, configs in `block/<design>/`). Sign-off on
each `6_final.gds`: the kit's `run_drc.py --no_density` (zero items) and the kit's KLayout LVS
against `write_cdl -include_fillers` with the kit's CDL and ours (`block/cdl.tcl`, from the sized
xschem netlists). `block/report.tcl` writes `reports/block.md`: cell area, core area, slack (typ,
slow), power, DRC, LVS and cell counts side by side. About 4.5 minutes on 8 cores.
`lib/mezadd.lef` is a routing abstract (`flow/abstract.py`, run by `make views`): Magic's pins and
SIZE with the layouts' exact Metal2/Metal3/via shapes as blockages, because Magic's merged
blockages left the router no access point on the 0.20 um Metal2 pins. Our slices are placed as
carry-chain stacks (`block/hooks/place.tcl`) with 3 free sites around them, clear of the power
stripes.

## Targets and release (`make targets`, `make release`)

`reports/targets.md` is the one list of the figures the library is judged by: one row per target
with the goal, the value measured now, the verdict (met / not met) and the command that measures
it. The goals are data, one line each, in `tech/targets.tcl`; `flow/targets.tcl` reads the values
from the committed reports and datasheets (ratios are ours over the kit composition's, measured in
one run on the same bench, both extracted) and writes the list. `make`, `make sweep` and
`make views` rewrite it at the end; a target whose report or line is missing is "not met" with the
reason, never dropped. `.ci/run` prints the rows not met just before its closing totals; it does
not fail because a target is unmet, but `tests/targets.test` fails if the committed list differs
from one regenerated from the committed reports (stale) or is malformed.

Nothing may be skipped: `tests/all.tcl` counts every tcltest Skipped as a failure and names the
file (planted: `tests/cases/skip/skip_one.test`).

`make release` (version from `VERSION`, or `make release VERSION=N.N.N`) regenerates the list and
refuses, naming the unmet rows, while any row is not met; otherwise it writes
`build/release/mezadd-VERSION.tar.gz` (lib/ with the LEF, Liberty, Verilog and datasheets, the
targets list, VERSION) and tags `vVERSION`. `tests/targets.test` proves the refusal and the
acceptance of a git copy whose rows are all met.

## CI

`.ci/run` installs what is missing and runs `make test`; `tests/all.tcl` starts the longest files
first, runs `nproc` files at once and prints each file's wall time and a closing stage-time line
(`MEZADD_TIMES=<file>` also writes them as Markdown). `reports/stage_times.md` is such a run on
2 cores (`taskset -c 0,1`), the CI machine's size.

## Known limits and notes

- The domino slice does not ripple: in its 4-bit stack a carry that rises while the next bit
  evaluates changes that bit's K = XNOR(B, CIN) after SUM's dynamic node has discharged on the
  old K, so rippled sums are wrong (`cell_domino27.test` asserts this finding). It is usable where
  A, B and CIN settle before CLK rises. The SERF and GDI stacks also add wrongly where a carry
  ripples (their single-slice swing REJECTION, compounded).
- Magic's R+C (`extresist`) netlist simulates slightly faster than the C-only one although
  it holds more capacitance (also seen in toolchain.md); both are reported, the C-only one
  is the headline.
- ORFS's `make_tracks.tcl` for ihp-sg13g2 puts Metal2 tracks at a 0.42 um x-pitch while the
  tech LEF says 0.48; our pins follow the tech LEF. The router reaches them in the blocks
  (with the routing abstract, see below).
- The pass-transistor cells draw most of their energy from their input drivers (the bench's
  ideal sources); the reports give that input energy beside the supply energy.
- Widths are one finger per device; the template caps N at 0.42 um and P at 0.85 um.
