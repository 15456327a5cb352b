# Mezadd

Full-adder bit slices for IHP SG13G2, generated from an xschem schematic, a size vector
and a short placement description; each slice is laid out by a Tcl generator painted in
Magic in one fixed pitch-matched template, then checked with the kit's own DRC and LVS
decks, extracted and simulated in ngspice at the typical and slow corners.

Four topologies: the 28T static mirror adder (`mirror28`), the 27T domino adder
(`domino27`), the 10T SERF adder (`serf10`) and the hybrid-GDI 10T adder (`gdi10`); the
two bits of an inverting carry chain for stacks (`mirror26`, `mirror32`); and a 4:2 compressor
slice of two mirror28 adders (`comp42`).
Reports: `reports/summary.md` (side by side), `reports/<cell>.md`, and from the sizing loop
`reports/sweep.md` (winners beside the kit composition) and `reports/pareto_<cell>.csv`.
Library views (`make views`, folder `lib/`): `lib/cells.tcl` names the library cells, each the
sizing loop's winner at its drive with every judged delay within the bound (`make drives`:
mirror28 x1 and x2 and the 4:2 compressor comp42 x1; no mirror28 x4, no domino27 at any drive and
no comp42 x2 meets its bound, each listed in `reports/targets.md` with the nearest candidate),
`lib/mezadd.lef` (LEF abstracts of
both carry variants, checked pin by pin against the layouts), `lib/mezadd.v` (Verilog models),
`lib/datasheets/<cell>.md`. The 4-bit ripple stack of every topology (`flow/stack.tcl`, one
GDS, bits alternately even and Y-flipped odd, each carry a Metal2 hop across the shared rail, a Metal1 power comb
outside the slices joining the rails) is DRC clean in both tools and matches in both LVS tools
against a 4-bit netlist made from the cell's xschem netlist; it is part of every cell test. The
mirror28 stack is also extracted (hierarchically, with coupling C) and simulated: 0111+0001 and
1111+0001 at tt and ss, with the ripple delay; a stack whose odd bits are a copy of the even
slice (carry chain cut; the test renames a copy of the even GDS, `tests/faults/faults.tcl`) must
fail both LVS tools and that simulation; the other topologies' stacks are simulated too (they do
not ripple correctly, see Known limits). `make stacks` builds the 4-, 8- and 16-bit stacks of
every full adder of the library (not the compressor: no ripple adder) and of the inverting carry
chain (`reports/stacks.md`) and `make corners` runs every library cell at the kit's five corners
across the supply (`reports/corners.md`). Liberty at
typ, slow and fast comes from our own characterizer (below).

## Two commands

    make          # the main job: the sizing loop on a quick range at the default bound, its winners
                  # beside the kit composition (reports/sweep.md, Pareto tables and plots; ~5 min on 8 cores)
    make test     # the tcltest suite, rebuilding from source; ends with "N passed, N failed"

Other targets: `make main` (= `make`), `make cells` (layouts only), `make check` (build, verify and
simulate every cell at its default vector, reports/<cell>.md), `make drc`, `make lvs`,
`make array`, `make sim` (one check on every cell), `make sweep` (the full sizing loop, `BOUND=1.10`,
`LEVELS=4`, `ITERS=20`),
`make liberty` (the library's Liberty, typ, slow and fast, and the characterizer checked on two kit cells, `reports/liberty_kit.md`), `make views` (Liberty, then library LEF,
Verilog, datasheets), `make bench` (speed of the loop), `make abut` (every macro against every
kit cell and every macro, `reports/abut.md`), `make drives` (the library's cells from the loop,
`lib/cells.tcl`), `make stacks`, `make corners`, `make block`, `make targets`, `make release`,
`make clean`;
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
   in the merged `*_full.lyrdb` that run_drc.py writes when both of its tables (main,
   sg13g2_maximal) have run, not the console line; a run without it (stopped between its
   tables) or one that crashes is run again, three runs in all (`flow/drc.tcl attempts`), and
   then an error, never a pass. No run is stopped by the clock: a verdict never depends on how
   busy the machine is (a hung deck stalls the run instead; the maximal table once stayed busy
   on all eight threads for over ten minutes on a batch it checked in 22 s when run again).
   Magic's count is reported beside it, and a disagreement is marked in the report.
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

All numbers come from the kit: its tech LEF, its stdcell LEF (CoreSite), the design rules in
`tech/rules.tcl`, and the row profile of its own cells, read from the kit's stdcell GDS at run
time (`flow/kitprofile.py`, cached in `build/kit/`); nothing else holds a template coordinate.
Template v2 makes a slice a row cell that signs off wherever a placer puts it.

- Bit pitch = slice height = CoreSite height 3.78 um = 9 Metal1 pitches; width = whole
  0.48 um sites, so a slice is also a row cell next to sg13g2_stdcell cells.
- VDD (top) and VSS (bottom) on Metal1 rails centred on the slice edges, as high as the kit's
  (0.44 um), so a slice flipped in Y shares its rail with the neighbour; ntap and ptap strips
  (Activ, one contact per site) lie under the rails, as high as the kit's, in every slice
  (no slice is tapless).
- Well and implants are the kit cells' own, so any kit cell abuts a slice as it abuts its own
  kind: NWell from y = 1.75 um (all 84 kit cells) to 4.17 um, 0.24 um past each side; pSD over
  the P row from 1.76 to 3.60 um and over the VSS tap within 0.18 um of the rail's centre, each
  0.07 um past each side (the value 75 of the 84 cells share). The pSD rectangles are added to
  the GDS by `flow/implant.py`, because Magic grows pSD from each P diffusion and recedes at the
  row ends. The first template's NWell started at 1.675 um and gave NW.d beside 16 kit cells.
- No metal of ours but the rails lies within M2.b of the rails' span (y < 0.43 um or
  y > 3.35 um: `keep_lo`, `keep_hi`): the platform's power grid drops Metal1-to-TopMetal1 via
  stacks on the rails wherever its stripes cross them, and their Metal2-Metal5 pads then touch
  nothing of ours. `tests/layout.test` checks every topology's layout for it.
- One P row over one N row; four Metal1 channel tracks between them carry the gate nets
  (poly contacts sit on the tracks). The space left for diffusion is split 1:2 between the
  rows, so N devices up to 0.42 um and P devices up to 0.85 um fit in one finger; a wider
  device is drawn as parallel devices (`m` in the schematic).
- A, B and SUM are Metal2 pins centred on the tech LEF's Metal2 grid (x = k x 0.48 um);
  where a pin is a contact's own strap, the generator widens the junction left of it.
- CIN and COUT are two Metal2 stubs on one carry track (a grid line), one in each half of the
  slice (below).
- One Metal3 track (y = 2.10 um) is the domino clock: the CLK pin runs across the domino
  slice, half a Metal3 space short of each edge (two dominos side by side must not join
  their clocks); static slices leave it empty. The domino also uses Metal3 inside the slice
  for three long nets (f, kb, A). Two more Metal3 tracks, the first clear of the keep-out
  (0.84 and 2.94 um), are the carry lanes.

### Carry: one track, two stubs, a hop across the rail

Bits stack in Y, and rail sharing flips every other bit. The carry track holds two Metal2
stubs, each kept out of the rails' span: the lower one (0.43 um up, past the lower carry lane)
and the upper one (down to 3.35 um). Each joins its net inside the cell through a Metal3 carry
lane (`cl_lo`, `cl_hi`; a topology may name other free Metal3 tracks, as the domino does).
Two variants are written from the same source, electrically the same:

- even: CIN is the lower stub, COUT the upper one;
- odd: COUT is the lower stub, CIN the upper one. Placed flipped in Y above an even bit, its CIN
  stub lands on the same x just across the shared rail from the even bit's COUT stub.

Why this design: the first template ran the carry in Metal2 lanes over the rails and joined
bits by abutting stubs at the cell edge. Placed by a normal placer, power-grid via stacks on
the rails shorted CIN to VDD and COUT to VSS, stubs of two slices met across a row boundary,
and abutted stubs left the router no wire to draw. Now a slice alone shorts to nothing a
placer, router or power grid can put beside it, and every carry is an ordinary pin-to-pin net:
anywhere in a block the router connects it; in a stack of alternate variants it is a straight
0.86 um Metal2 hop across the rail (the router draws it; `flow/stack.py` draws it in the
stack GDS of the tests, and leaves it out where the stubs do not face each other: a stack of
even slices alone, the carry-chain-cut fault the tests plant on a copy). Where no grid line inside a slice's columns is free for
both stubs, the track stands right of the last column (domino27: one more site; serf10 and
gdi10: two more), and `reports/<cell>.md` says so in its width breakdown.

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
  keeps the count at 27. Outputs are 0 while CLK is low. 30 sites (29 for the devices, one for
  the carry track).
- **serf10** and **gdi10**: 13 sites each (11 for the devices, two for the carry track). Both pass levels through single transistors and
  lose a threshold on several rows at 1.2 V: both come out **REJECTED** on swing, at both
  corners, before and after layout; their reports list the weak rows and levels. The GDI
  cell's bulks sit on the rails (VSS for NMOS, VDD for PMOS) because the substrate and the
  n-well are shared by every slice; the paper's GDI ties each bulk to its P/N input, so here
  every pass device also carries body effect and loses more than the paper's.

- **mirror26** and **mirror32**: the two bits of the classic inverting carry chain, for stacks.
  The mirror adder is self-dual (inverted inputs give inverted outputs), so the carry inverter
  can leave the chain: mirror26 (even bits, 17 sites) is mirror28 without its COUT inverter, its
  carry mirror's node the pin COUT_N; mirror32 (odd bits, 22 sites) takes that inverted carry as
  CIN_N, inverts A and B in the cell, and its carry mirror's node is COUT itself (true); its sum
  node is SUM, buffered by two inverters. Both put the carry track on the same grid line, so they
  stack like any pair of variants: the carry crosses each shared rail by the usual Metal2 hop,
  with no inverter in the chain, and each bit's carry in rises to its channel track on that same
  grid line (no Metal3 lane along the slice: 6 % off the carry's cost a bit at no area). Each is clean in both DRCs and both LVS tools in both variants;
  they are simulated in their stack (`tests/stack_inv.test`, `make stacks`), not alone (each has
  one carry pin of each polarity: the one-cell bench's rows need both bits). Their vectors are
  typed (`sizes.tcl`, `role stackbit`): the carry mirror at the row's limit, the sum mirror at the
  kit minimum (it loads the carry node), not chosen by the loop.

- **comp42**: a 4:2 compressor slice built from two adders, the specification's next round. Its
  schematic places two instances of mirror28's symbol (`cells/mirror28/mirror28.sym`): FA1 adds
  X1 X2 X3 into s1 and COUT, FA2 adds s1 X4 CIN into SUM and CARRY, so COUT does not depend on
  CIN (a compressor row does not ripple). xschem writes it hierarchically; `flow/netlist.tcl`
  reads it flat for the generator (devices FA1_MP13 ..., inner nets FA1_cob ...) and for device
  counts, while both LVS tools compare the flat layout with the hierarchical schematic (netgen
  and the kit's deck flatten the adders themselves). `place.tcl` is mirror28's one-finger
  placement twice side by side: 34 sites, the same as two mirror28 slices at this vector; s1 is
  FA1's SUM strap rising to FA2's A track; X1..X4 are Metal2 pins over the channel, SUM and
  CARRY the straps of their contacts, CIN and COUT the carry track's stubs. Clean in both DRCs,
  matched by both LVS tools in both variants, in the 2 x 2 array and in a 4-bit compressor row
  (COUT into the next bit's CIN); after extraction all 32 rows are right at tt and ss with full
  swing (`reports/comp42.md`: tt SUM 651 ps, CARRY 564 ps, COUT 223 ps). The bench knows it by
  its ports (`functions` in `flow/bench.tcl`: 161 vectors, an Euler circuit of the 5-cube, every
  one of the 160 single-input toggles). `tclsh flow/mezadd.tcl check comp42` builds it at
  mirror28's default vector (`reports/comp42.md`; `make check` covers the four full-adder
  topologies). The drives' loop sizes it as a cell of its own (`role composite`: each of its
  outputs judged against the compressor at its default vector; its mirrors held at the reference
  adder's widths, its output stages searched), and the library cell `comp42_x1` is its winner,
  with all views:
  LEF, Liberty (80 arcs: each input with every state of the other four that toggles an output;
  COUT has none from X4 or CIN), Verilog, a datasheet beside the kit's best composition (two of
  its full-adder compositions, 8 cells) and beside its own two adders apart (two mirror28_x1
  slices wired), the corner and supply sweep, the abutment checks and a routed block (`add4x8`).
  It is left out of the ripple stacks, which compare ripple adders.

The swing threshold is one number, `swing_min` in `flow/bench.tcl` (0.9: every level within
10 % of its rail on every row).

## Ripple stacks (`flow/stacks.tcl`, `make stacks`)

`make stacks` builds the 4-, 8- and 16-bit ripple stacks of every full adder of the library and of the
inverting carry chain (`mirrorinv`: mirror26 and mirror32 alternating), each one GDS with the
usual even/odd bits and Metal2 hops across the shared rails (`flow/stack.py`, which takes two
cells and any carry pin names: CIN/CIN_N, COUT/COUT_N), both DRCs, both LVS tools against a stack
netlist made from the cells' xschem netlists (`flow/stack.tcl`), extracted hierarchically with
coupling C and simulated at tt and ss with the full ripple (0111...1 + 0...01 and 1...1 + 0...01,
any number of bits). `reports/stacks.md` gives each stack's verdicts and COUT delay, and the
carry's cost per bit, (16-bit COUT - 8-bit COUT) / 8, beside the kit composition's CIN->COUT.
The inverting chain (target `stack8_inv`) is built from source in CI (`tests/stack_inv.test`:
both bits in both variants, the 8- and 16-bit stacks, the ripple at tt and ss, and its per-bit
figure equal to the report's; planted: a chain of mirror26 alone, laid out and matched, adds
wrong). Measured: see `reports/stacks.md`; without the inverter the chain is faster than
mirror28's, but each bit's unbuffered mirror node still drives the next bit's six CIN gates and
its wires, so it stays short of 0.6 x the kit composition. Measured in this session: before
layout (schematic netlists, same stack and bench) the chain costs 99 ps a bit at tt, 85 ps with
the carry mirrors doubled (0.84/1.70, not drawable yet), against 167 ps extracted: each carry net
crosses the slice on channel track t4 beside A and B and carries about 2.5 fF of wire (CIN-B
1.3 fF, CIN-COUT_N 0.5 fF switching the other way) against some 0.7 fF of the next carry
mirror's gates, so even the doubled mirror would land near 1.0 x, not 0.6 x, in this template.
The carry mirror is one finger at most in these
placements (mirror28's fold is not drawn for them yet).

## Corners and supply (`flow/corners.tcl`, `make corners`)

`make corners` puts every library cell's extracted even slice on the same bench at the kit's five
process corners, each at its own temperature (tt 25 C, ss 125 C, ff -40 C, sf and fs 25 C), at
VDD 1.08, 1.14, 1.20, 1.26 and 1.32 V (the kit's -10 % to +10 %; the corner's own supply marked):
rows, swing, worst delay, CIN->COUT, power, energy per cycle and PDP, a table per cell in
`reports/corners.md` and a plot per cell (worst delay and energy against VDD, a line per corner)
in `reports/corners_<cell>.png`. CI (`tests/corners.test`) runs mirror28_x1 at the five corners at
their own supplies from source: all rows right with full swing, ff < tt < ss with sf and fs
between, and the five rows equal to the report's. The bench takes `-vdd` for the sweep; ff, sf
and fs are in its corner table beside tt and ss.

## The sizing loop (`flow/sweep.tcl`, `make sweep`)

Size vector zero is the domino paper's rule re-scaled to SG13G2: NMOS W = Lmin = 0.13 um, raised
to the kit's minimum W of 0.15 um, and PMOS W = 2 Lmin = 0.26 um. Every size group varies on its
own (`flow/search.tcl`) over the widths its topology allows: `ranges` in `cells/<cell>/sizes.tcl`
(mirror28: the carry mirror, the sum mirror and each output inverter have their own groups; the
inverters go up to four fingers), else vector zero times 1, 1.6, 2.4, 3.2 capped at the row's limit;
held groups (the domino keeper) stay at their default. The search is deterministic: a coarse phase
(`LEVELS` uniform levels, every group at the same position of its range, plus the default
vector), then a descent: from the best vector so far, every vector one step away in one group is
evaluated in parallel, and the best of them replaces it when it is better, at most `ITERS` times.
"Better" is a total order (meeting every bound first; then area, ss delay, tt energy, the vector
text), so the same start walks the same path. `make` runs 3 levels and no descent; `make sweep`
4 levels and up to 20 steps (up to 16 candidates a step for mirror28's 8 groups).

Every candidate runs the real pipeline in its own process and folder (`flow/candidate.tcl`: even
slice, Magic DRC, extraction, netgen LVS, the extracted bench at tt and ss), as many at once as
half of `nproc`, and is cached by its vector while the sources it runs hash the same. The kit's
two decks, run_drc.py and KLayout LVS, cost a fixed ~4-15 s a run whatever the layout, so they
run once over many candidates (slices side by side in one GDS 30 um apart; `flow/drc.tcl batch`
hands each run_drc.py item back to the slice it lies in, `flow/lvs.tcl klayout_batch` lifts each
slice's port labels to the top cell and compares every slice's subckt at once; a batch that does
not pass gives each slice its own run) and only on the candidates that can count: the winner,
every candidate on the Pareto front, the reference (`Settle`: verified until none of them is
left unverified; one that fails drops out and the rest are ranked again). The others are
reported as **screened** (Magic DRC 0, netgen match, right at tt and ss, the kit's decks not
run), counted apart and never as passing. A candidate that fails DRC, LVS, a row or the swing
verdict is kept in the table with its reason. Progress: candidate n of m and the time left.
Planted: a contender that fails the kit's decks when verified does not win (a stated model in
`tests/sweep.test`), and a shorted copy in a KLayout LVS batch fails while its neighbour passes.

The winner of a topology is the least-area candidate whose every judged delay at ss is at most
`BOUND` times the reference's same delay (in the same run): for a full adder the specification's
two, the worst input-to-SUM and the CIN-to-COUT delay (a domino's from CLK), each against the
static reference (mirror28 at its default vector); for the compressor each of its outputs (SUM,
CARRY, COUT) against the compressor at its default vector (two reference adders). One number
for both would let the SUM path, the slower one, decide alone: a COUT stage that shrinks does
not move it, and the tie goes to the lower energy, so the carry shrank (the previous winners had
the smallest COUT inverter the ranges allow, CIN->COUT 375 ps against 359 allowed). With
`--ebound`, the tt energy per cycle must also be at most that; ties go to the lower worst ss
delay, then the lower tt energy, then the vector as text, so two runs pick the same winner (a
test). Between two candidates that miss a bound the search prefers the smaller bound ratio, the
largest judged delay over its limit (`bound_ratio` in the Pareto tables, the x axis of the plots).
Tests (`tests/sweep.test`): a candidate just inside both limits wins over one that meets SUM
and misses COUT by 0.1 ps past its limit, and over one that meets COUT and misses SUM by 0.1 ps,
in both orders of the list; a delay equal to its limit is within it. The kit
composition beside it (`flow/kit.tcl`: 2 x sg13g2_xor2_1 + sg13g2_a22oi_1 + sg13g2_inv_1,
45.36 um^2 from the kit's LEF) is measured with the same bench on Magic extractions (coupling C) of the kit cells' own
layouts, read from the kit's GDS at run time: the same post-layout path as ours (no wiring
between its four cells is added, which favours the kit slightly). Plots (gnuplot, area against
the bound ratio, the winner and the bound marked) go to `reports/pareto_<topology>.png`.

What the loop judges (`DELAY`, `--delay`): by default each of the delays above on its own. A
ripple adder may be judged by its whole carry chain instead: `make sweep DELAY=ripple16` judges an N-bit ripple adder of the slice from its own arcs (the first bit's
any input to COUT, N-2 carries CIN to COUT, the last bit's worst input to SUM, at ss and tt),
for the bound, the choice and the Pareto front, and writes `reports/sweep_ripple16.md` and
`reports/pareto_<topology>_ripple16.csv` (the kit composition judged the same way). The folded
carry mirror only pays on that axis: on the worst delay a fold is dominated (its SUM is hardly
faster and its energy higher), on the 16-bit ripple it is the fast end of the front. Measured
(`reports/sweep_ripple16.md`, ss): the kit composition 4095 ps, mirror28's least-area winner
5247 ps (17 sites), its fastest candidate so far 4601 ps (the fold with 4-finger inverters, 28
sites). The search descends from the least-area point within the bound, so the fast end of the
front holds only what the coarse levels reached. The domino cannot ripple (Known limits): its
ripple16 figure is what its single-slice arcs add up to, not a stack that works.

Speed of the loop (`make bench`, `reports/bench.md`): a fresh sweep of mirror28 in the loop's own
batches (4 coarse levels and the default, one descent step: 19 candidates). Per candidate: netlist
0.2 s, layout 1.3 s, extraction and netgen 0.5 s, the tt and ss benches on the C and R+C netlists
7.9 s; run_drc.py and KLayout LVS once over the 6 candidates that count (17 s and 5 s in all):
evaluation / simulation 1.39 (target 1.5, met; it was 2.29 with both decks on every candidate).

Drives (`make drives`): drive xN of a topology is the least-area slice whose every judged delay
at ss, at N x 10 fF on every output, meets x1's bound (1.10 x the reference's same delay at
10 fF): xN moves N times x1's load as fast as x1 moves its own (`--drive N`; reports
`reports/sweep_xN.md`, `reports/pareto_<topology>_xN.csv`). x1's load is 10 fF on every output, checked against
what a routed block puts there: `reports/block.md` (section Loads) measures every output pin of
our cells in every run of ours at 10 ns (OpenSTA, routed SPEF: the wire and the pins it drives).
Over the 478 outputs the median is 12.3 fF; in area mode a SUM mostly feeds a flop (2-5 fF) and a
COUT the next bit's CIN (about 12 fF, the CIN pin 8-13 fF of it); in the carry-save trees SUM and
COUT both feed the next level's inputs (medians 13-14 fF) and a few nets reach 30-55 fF (mac8's
tree, partial products fanned out). The median COUT load is 12.5 fF (3.3-55.4 fF, 231 outputs):
x1 is sized for 0.80 of it (target `x1_load_cout`, not met): resizing at 12 fF means the whole
loop, the Liberty and every block again, left for a later round; x2's 20 fF covers most of the
heavy tree nets, not the heaviest. A drive starts from the next smaller drive's winner and from that winner with
its output stages (sizes.tcl `outputs`) scaled by N / M, and never tries an output stage
narrower than the smaller drive's: `flow/drives.tcl` refuses a table whose larger drive has one
(planted in `tests/drives.test`). The descent also steps a tied set (the carry mirror's wnc wpc,
drawn in the same fingers) one step together: the folded carry mirror is two steps away in one
group at a time, and its first step alone is slower. `lib/cells.tcl` is written from the winners
(`flow/drives.tcl`; `tests/drives.test` requires it to equal what the committed tables give, and
plants a moved winner flag). Measured (`reports/sweep_x1.md`, `_x2.md`, `_x4.md`, ss):

- mirror28_x1 {0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.60}, 17 sites: SUM 492.3 ps (0.884 of its
  limit 556.8), CIN->COUT 351.4 ps (0.978 of 359.3). The previous x1, judged on the worst delay
  alone, had a COUT inverter of 0.21 / 0.42 um and CIN->COUT 375 ps, past the limit.
- mirror28_x2 {0.84 1.70 0.42 0.84 0.84 1.70 0.84 1.70}, 24 sites: at 20 fF SUM 516.6 ps,
  CIN->COUT 307.5 ps (the folded carry mirror and both inverters in two fingers). With the x1
  carry mirror the COUT inverter in two fingers loads the carry node that the sum mirror also
  reads: SUM 597 ps. The previous x2 (18 sites) kept x1's COUT stage and was a SUM-only x2.
- comp42_x1 {0.42 0.84 0.42 0.84 0.30 0.60 0.42 0.84}, 34 sites, judged against the compressor
  at its default vector: SUM 1018.0, CARRY 920.4, COUT 373.9 ps (0.887, 0.920, 0.970).
- No mirror28_x4: the nearest, x2's winner at 40 fF, is 1.061 (SUM) and 1.072 (COUT) of the
  limits; four-finger inverters load the mirrors (SUM 612 ps at 20 fF already), and the
  inverters cannot be drawn with three fingers in one row and four in the other.
- No comp42_x2: the nearest, both inverters in two fingers, is 1.027 (SUM 1178 ps) and 1.010
  (COUT 389 ps); the COUT stage of its first adder and the CARRY stage of its second share one
  group, and the sum mirrors stay at one finger.
- No domino27 at any drive: its CLK->COUT, the figure it is judged by against the static
  CIN->COUT, is 550 ps at 10 fF against 359 (1.53 x; 1.81 x at x2). The topology is still built,
  checked and benched (`reports/domino27.md`, `tests/cell_domino27.test`), but ships no cell: the
  block add8 is now all plain `+`.

Each datasheet states the output stages (widths and fingers of each output inverter), the load
its drive was sized for and the delay of each output at 10, 20 and 40 fF at tt and ss beside the
kit composition whose output inverter is the kit's of the same drive (sg13g2_inv_1 for x1,
sg13g2_inv_2 for x2; SUM by sg13g2_xor2_1 at every drive). Measured on the kit: inv_2 only pays
from about 40 fF (worst CIN->COUT at tt 171.4 against 173.4 ps at 20 fF, 218.5 against 202.5 at
40 fF: the falling edge, sg13g2_a22oi_1 driving inv_2's doubled input).
The domino's output inverters may take two fingers (`sizes.tcl` ranges; the
placement drops the SUM inverter's /SUM hint when it is fingered, and its carry track follows
MP9's contact).

Fingers: a device wider than its row's limit (N 0.42, P 0.85 um) is drawn as n = ceil(W / limit)
fingers of W / n (rounded down to the 5 nm grid), at most four; the sized netlists say w = W / n,
m = n, so both LVS tools compare the circuit drawn. Each finger is a placement column of its own;
the routes of `place.tcl` keep naming the placement's columns and nets (the generator finds the
contact of that net among the fingers), and the net's contacts between the fingers are joined by
Metal2 jumpers over the row. Fingers need a terminal on the row's rail (the rail contacts are
strapped to the rail anyway): output inverters and other rail devices can have them; a series
device asked to be wider than its row is refused by name, unless its topology's placement
folds it. mirror28 does so for its carry mirror (the fast carry a ripple adder needs): with
`wnc`/`wpc` above the row (up to 0.84 / 1.70 um) its run of five carry columns is drawn twice,
the second copy in reverse order (`cells/mirror28/place.tcl` gives this placement when the
`fingers` it is handed say two; three or more are refused by name), the copies of x1/y1 joined by
Metal2 jumpers over their rows, the two cob contacts by straps on cob's own channel track, the
stack nodes x2/y2 by via stacks and Metal3 tracks (1.26, 2.52 um), and the carry track moves
right of the SUM inverter. `wnc` and `wpc` are tied in `sizes.tcl` (`tied`): both rows are drawn
in the same number of fingers, the more either needs, so the fold pairs their gates. The fold
costs six sites (23 instead of 17) and, at the default's other sizes, takes 9 % off CIN->COUT
after extraction (tt 188.5 vs 207.5 ps; a 2-finger COUT inverter as well: 166.4 ps, 1.15 x the
kit composition's 144.7). Width in sites now grows with the carry mirror's and the inverters'
W, which gives the loop a real area axis.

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
netlists at typ, slow and fast: at typ and slow every delay/transition entry within 0.80-1.20 of
the kit's Liberty, table means within 0.90-1.10, input capacitances within 0.80-1.20; at fast
inv_1 likewise, and the whole comparison equal to `reports/liberty_kit.md`; a wrong-cell
comparison and a report 1 % off are caught), `liberty.test` (the SHA-256 of the characterizer's inputs and of the committed Liberty equal the recorded ones; OpenSTA reads it
with the kit's without a warning and finds a path through every arc; every macro, odd ones from
their own extraction, re-simulated at one table point within 10 %; a halved delay is caught),
`verilog.test` (Icarus: all eight rows per model, both clock phases of the domino model, all 32
rows and 160 edges of the compressor, damaged models caught), `pdp.test` (the PDP proof from
"Comparitive Analysis of New High Performance Domino Full Adder With Static Full Adder", section V:
its power and delay tables (Tables 2 and 3) give its PDP table (Table 4) to rounding, 0.3922 uW x
50.654 ns = 19.87 fJ, and the text's 18.866 flagged; the paper is
`tests/fixtures/domino-vs-static-full-adder.txt`, copied unchanged by `tests/fixtures/fetch.sh`),
`kit.test` (the kit composition, and the compressor's: two of them, all 32 rows), `kitxor.test` (no slice equals a kit cell: Activ, GatPoly
and Metal1 XORed against every sg13g2_stdcell cell of the same width; a renamed kit copy is
caught), `abut.test` (abutment, see below: block B live, the recorded exhaustive run bound by
its digest; run_drc.py zero, no shorts, every class covered; three faults planted on copies caught),
`block.test` (every design synthesized in both modes with its full adders and tree depth as
measured, every twin kit cells only; three routed blocks of ours: synthesized and routed netlists
simulated exact, power from their own switching, DRC zero, LVS PASS, every macro of `lib/cells.tcl`
placed, the load on every output of our cells measured, setup and hold slack >= 0 at typ and at
slow (the verdict at its edge: -0.001 ns in any one term fails, 0 passes); a wrong model, removed
full adders, a wrong techmap in each mode, the tree's map without its constant propagation or
named so that Yosys never takes it, and swapped pins caught; a deck that crashes on every run is
a crash after its stated runs), `blockflow.test` (the comparison's logic on small inputs: the
twin's lookahead, the bisection, the tree depth, the activity power, the targets' verdict against
the twin at each term's edge),
`rules.test` (no clock limit, fault injector or unstated environment switch in `flow/`, `block/`,
`tech/`, the Makefile or `.ci/run`; a planted copy of each kind is flagged), `drc_attempts.test`
(the deck's crash count at its edge, for `flow/drc.tcl` and the block sign-off: two crashes then a
clean run give the verdict, three crashes are an error; the crashes come from a stub of the
one-run proc inside the test),
`targets.test` (the targets list current and well formed, a missing report kept as not met, a
skipped test failing the run, release refused while a row is unmet and accepted on an all-met copy),
`views.test` (committed LEF and Verilog equal the
regenerated ones, every LEF macro against its layout, OpenROAD and Icarus read them, a pin
moved off its shape and a wrong SIZE caught), `sweep.test` (the choice rule and Pareto front, each
judged delay at its limit and 0.1 ps past it on either side in both orders of the candidates, a
drive's floor and scaled start, the tied step, bad input refused by name, a broken candidate kept
beside a good one, the kit's decks batched with each verdict handed back, screening, two runs
picking the same winner), `drives.test` (`lib/cells.tcl` equals what the drive winners give; a
larger drive with a narrower output stage refused), `datasheet.test` (the Drive section: fingers
at and past the row's limit, the drive and load from a cell's name, the kit's inverter of each
drive, the kit composition with sg13g2_inv_2 faster than with sg13g2_inv_1 at 40 fF, one real
datasheet), `stacks.test` (every library cell's and the
inverting chain's 4-, 8- and 16-bit stacks from source against `reports/stacks.md`),
`stack_inv.test` (the chain's two cells, and a wrong chain caught), `corners.test` (mirror28_x1 at
the five corners against `reports/corners.md`), and one `cell_<cell>.test` per topology (the
whole check from source; `cell_comp42.test` for the compressor: both DRCs and both LVS tools on
both variants, the array, a 4-bit compressor row, all 32 rows after extraction at tt and ss). Faults
are planted only by the tests, on copies (`tests/faults/`: `faults.tcl` and `damage.py` for the
cells, `abut_faults.py` for the abutment); nothing in `flow/`, `block/` or `tech/` builds one.
Planted faults on layout copies: a Metal1 spacing cut caught by both DRCs; the only contact of a diffusion
node removed, caught by both LVS tools; in the domino, the K node's via cut and the
precharge PMOS's drain contact removed, each caught by both LVS tools; in the compressor, the via
joining s1 to FA2 cut (both LVS tools fail) and X1 swapped with X4 on its extraction (the 32-row
check fails: COUT sees X1, not X4). The 90 nm figures of
the papers are context only, never pass marks.

## Abutment, exhaustively (`flow/abut.tcl`, `flow/abut.py`, `make abut`)

A slice must sign off beside anything a placer may put next to it. `flow/abut.py` (KLayout
Python) places every library macro (both carry variants) in rows as a placer builds them (R0
and MX rows sharing rails, row ends filled with the kit's fill cells), in two GDS parts
(macros unmirrored / mirrored), each one block B of rows:

- beside: one row per macro, `M k1 M' k2 M'' ... k84 M`, the macros cycling through the library,
  so every kit cell (the 84 CORE macros of the kit's stdcell LEF, read at run time) has every
  macro on its left and on its right;
- pairs: an Euler circuit over (macro, X-mirror): every ordered pair side by side;
- stacked: macro-only rows, one macro and mirror per row, pitches (macro plus fill sites)
  coprime between neighbouring rows and rows as long as the pitches' product: every macro over
  every macro at every site offset, across both rails, both relative mirrors.

A placement's images (MX: rows flipped; MY: all mirrored in X) are the same geometry to the
deck, so B holds every placement up to its images (a "class"). `make abut` adds B's MX, MY and
R180 images to each part (every literal placement: beside 8064 of 8064, pairs 288 of 288,
stacked 12000 of 12000) and a third set, kit_stacked, in parts `abut_ks_<i>`: per macro, rows
`M K M K ... M` (the macro at its own pitch; K rows of kit cells, both X-mirrors, each kit cell
starting at every site residue modulo the macro's width), so every kit cell meets every macro
above and below at every site offset on both rails: 63984 of 63984 classes, 23368 kit cells in
about 1 mm2 of rows. It writes `reports/abut.md` with a SHA-256 digest of every input of the
verdict (each macro's merged geometry per layer, the kit's stdcell GDS and LEF, the deck and
run_drc.py, flow/abut.tcl, abut.py, abut_checks.py, the DRC procs of flow/drc.tcl, KLayout's
version, the rail band). `make abut` checks the library only and plants no fault: its verdict is
zero items and zero shorts in every part, every set complete, and the live rows and stack below
clean. It took 47 minutes on 4 cores (2624 s of the deck and the short check, 4 parts at once).

`tests/abut.test` (CI) does two things. Live, from the macros it has just built: block B
(every class of beside, pairs and stacked: 2016, 78 and 3256) through run_drc.py and the short
check, zero items and zero shorts; small rows of five kit cells with every macro beside, above
and below, and the even macro stacked with itself and the others, zero; and the planted faults
below, on copies. Recorded: kit_stacked in full is over an hour of
2-core CI, so the test recomputes the digest and requires it to equal the one in
`reports/abut.md` input by input (a changed macro, deck or script is named: run `make abut`),
and reads the recorded verdict: PASS, zero items, zero shorts, every set complete, images 1, the
84 kit cells. Planted for the digest: a macro GDS with one shape moved changes it; two copies of
the same GDS whose headers carry two stated dates (2001-02-03 and 2002-03-04, set by the test, no
wait for the clock) differ in their bytes but not in their digest.

Each part goes through the kit's `run_drc.py --no_density` (full set; the verdict is the lyrdb's
item count, and the report names the cells at each item), the two parts at once (the deck is
single-threaded in deep mode, and `--mp` split it into slower per-table runs here). A short
check (KLayout Python) then flags any merged Metal1 shape (off the rails' bands, `rail_hw` of
the template), Via1, Metal2, Via2 or Metal3 that touches two instances: same-layer merges are no
DRC error. The faults are planted by `tests/abut.test` on copies of a macro's GDS
(`tests/faults/abut_faults.py`), which it swaps into the live rows of the product's own procs: a
macro with its NWell bottom moved down to 1.675 um fails NW.d beside xor2_1, a21oi_1 and and2_1
(28 items); the same macro with its P-row pSD cut at a corner fails pSD.b beside the same three (6
items) and nothing alone; an even macro with its carry stubs run to both edges shorts on Metal2
when stacked (2 shorts; the real macro's stack: none).

The first template's layouts (commit 99ecb57) give
NW.d beside 16 kit cells (a21o_1/2, a21oi_1/2, a221oi_1, and2_1/2, and3_1/2, mux4_1, nor2b_2,
nor3_1/2, nor4_2, xnor2_1, xor2_1), NW.b beside mux4_1 and fill_2, M2.b ~1000 and ~160 Metal2
shorts a part (carry lanes and stubs); template v2's layouts are DRC clean in every placement.
The domino's CLK pin first ran from edge to edge on its Metal3 track, so two domino slices
side by side joined their clocks (~300 shorts a part in the test, ~1250 with the images); it now
stops half a Metal3 space short of each edge and the router connects each slice's CLK.

## Liberty (`flow/liberty.tcl`, `flow/libchar.tcl`, `make liberty`)

Our own Tcl + ngspice characterizer (no available characterizer models a domino cell: the
toolchain notes, "The toolchain on these machines", section "Views"). Every ngspice run has a
folder of its own (`build/liberty/<cell>/<corner>/<deck>/`), one thread each. The kit's conventions, read from its Liberty: 7 x 7 NLDM tables on its
index (input transition 0.0186-2.5074 ns, load 0.001-0.3 pF), delay 50 %-50 %, transition
20-80 %, units pF/ns/pW, corners typ (mos_tt, 1.20 V, 25 C), slow (mos_ss, 1.08 V, 125 C) and
fast (mos_ff, 1.32 V, -40 C), like the kit's, libraries `mezadd_typ_1p20V_25C` /
`mezadd_slow_1p08V_125C` / `mezadd_fast_1p32V_m40C` in `lib/mezadd_typ.lib`, `lib/mezadd_slow.lib`
and `lib/mezadd_fast.lib`. The characterizer is checked on the kit's inv_1 and xor2_1 at each
corner (`reports/liberty_kit.md`): at typ and slow every entry lies within 0.80-1.20 of the kit's;
at fast, 4 of xor2_1's 20 tables do not, all at one point (input slew 2.507 ns, load 1 fF), where
its positive-unate output transition is up to 1.44 x the kit's (the output edge follows the input
edge's shape there, and our input edge is not the kit characterizer's); the other 48 points of
those tables are within. That is target `liberty_kit_fast`, not met. Input edges are a kit inverter's output edge (measured once per corner)
time-scaled to each index slew: a linear ramp, tried first, put inv_1's fastest fall transition at
0.79 x the kit's. Each library cell's even macro is extracted by Magic (coupling C) and
characterized: every input with every state of the others that toggles an output is an arc with
its `when` and unateness (12 per static full adder for SUM, 6 for COUT; the compressor 80, each
edge's window 1 ns longer, as its SUM is two adders deep), internal power (the whole
event's energy on SUM, which toggles on every input edge; COUT carries timing only, so nothing is
counted twice), leakage in all 8 states, pin capacitance over the input's own edge. The odd macro
gets the even one's tables (the tests re-simulate it from its own extraction). The domino is a
clocked cell: CLK `clock : true`, rising_edge (evaluate) and falling_edge (precharge) arcs,
setup_rising and hold_falling of A/B/CIN found by sweeping the data edge (coarse 40 ps, then
2 ps), min pulse widths, CLK internal power; its datasheet explains the model. The library
Verilog (`lib/mezadd.v`) takes its specify values from the typ Liberty. A full run takes about
7 minutes on an idle 8-core machine (each corner's runs in parallel, `nproc` at once), about
25 minutes of 2 cores.

What CI checks of the Liberty (tests/liberty.test), and what it no longer does: `make views`
writes `lib/mezadd_lib.sha256` beside the two files, the SHA-256 of every input of the tables
(the characterizer's sources, `lib/cells.tcl`, the kit's Liberty, models and ngspice set-up, each
cell's extracted netlist in a canonical form: Magic writes the same circuit with its elements in
a varying order) and of the two files. The test extracts every cell afresh and compares each
input's hash, and each file's; it re-simulates every arc of every macro (odd ones from their own
extraction) at one table point against the typ tables and every even macro against the slow
tables (10 %). It no longer re-characterizes the whole library and compares byte for byte (that
alone took over 40 minutes of the 2-core CI budget). Equal inputs give equal tables only to a
tolerance, not byte for byte: Magic writes the same circuit with its elements in a varying order
(the hash takes a canonical form) and ngspice's last digits follow that order. The last `make
views` (each ngspice deck moved into a folder of its own, inputs otherwise equal) changed 26 of
about 355,000 numbers of the three files, at most 0.58 % (one internal power entry of
comp42_x1 at typ; slow unchanged). A change of the machine's ngspice would only show through the
re-simulated points. Full regeneration in CI is not done yet: the target `liberty_regen` stays unmet until
it is.

## Routed blocks (`block/`, `make block`)

Six registered datapaths written as a user writes them, each beside a kit-only twin of the same
RTL: `add8` (8-bit `a + b + ci`, our cells `mirror28_x2`), `mul4` (4x4 `a * b`), `add16` (16-bit
`a + b + ci`), `add4x8` (`a + b + c + d` of four 8-bit operands: a row of eight `comp42_x1`
compressors named in the RTL, alternately `_even` and `_odd`, each bit's COUT into the next bit's
CIN, then a plain `+` of their SUM and CARRY vectors), `mac8` (`acc <= acc + a * b`, 8x8 into a
20-bit accumulator with a synchronous clear) and `add6x8` (`a + b + c + d + e + f` of six 8-bit
operands), through OpenROAD-flow-scripts on ihp-sg13g2 with our LEF, typ and slow Liberty and GDS
(`block/flow.tcl` schedules the runs, `block/run.tcl` does one, configs in `block/<design>/`,
shared settings in `block/common.mk`). No hooks: ORFS's own global and detailed placement, CTS
and routing place and connect our cells like any kit cell, beside any kit cell or filler, in
either row orientation.

**Where our full adders go (the rule).** Full adders only in carry-save trees: the reduction
trees of products, multiply-accumulates and sums of more than two operands, each ahead of one
fast final adder; a carry-propagate adder (`a + b`, a tree's final adder) stays the synthesizer's
lookahead adder of kit cells. This is the tree mode, the default. The reasons, measured:

- A ripple of our cells is slow where a lookahead is not: ORFS's default synthesis maps `a + b`
  to a Kogge-Stone lookahead, and the generic `abc` inside Yosys's `synth` re-ripples part of it;
  with `extract_fa` on the whole netlist (the old mapping) chains of 5-10 of our cells sat on the
  critical paths at 0.41-0.50 ns a bit at slow, and three user designs missed the twin's clock
  by 2.6-4.9 ns. In a carry-save tree a full adder is the right cell: no carry ripples through
  it, the tree is log depth (the tree depth in `reports/block.md`).
- The tree must be built by cell, not found again afterwards: `block/synth/tree_macc.v` wraps
  every `$macc` of Yosys's `alumacc` (a product, a multiply-accumulate, a sum of more than two
  operands) and builds it there with `maccmap` (the bits compacted column by column into rows,
  three rows reduced to two per level, a Wallace tree, one `$alu` for the last two rows); the
  compacted rows' constant bits are propagated through the tree before our cells are placed
  (`techmap t:$fa; opt -full; extract_fa` inside the wrapper only), because `maccmap`'s rows
  carry zeros at their ends: without it mac8 maps 136 full-adder cells, with it 49 (mul4 15 and
  3: a Dadda tree of 4x4 bits has 3). `block/synth/fa_map.v` then maps each `$fa` with three
  live inputs onto `mirror28_x1` (`fa_map_x2.v`: `mirror28_x2`, used by add8); half adders stay
  kit logic.
- Yosys's techmap takes, of several rules for one cell type, the one whose module name sorts
  first. The project's rules are named `_70_`/`_80_` so that they win over Yosys's `_90_` ones;
  the old `block/synth/lcu_ripple.v` (module `_mezadd_lcu_ripple`) never did, so the designs and
  the twins ran with Yosys's own Brent-Kung, not the ripple the old text claimed (its module is
  now `_70_mezadd_lcu_ripple` and is the area mode's, see below).

The **area mode** keeps the old mapping as it was meant: every carry-propagate adder a ripple
(`lcu_ripple.v`) and every full adder `extract_fa` finds in the netlist (ORFS's `ADDER_MAP_FILE`)
one of our cells, for the least area. Both modes are reported.

**The stronger twin.** The twin is the same RTL with kit cells only, synthesized by ORFS as it
stands with the platform's Kogge-Stone lookahead and with Yosys's Brent-Kung (`MEZADD_ADDER`, the
file `block/synth/lcu_yosys.v` holds no rule: it only keeps ORFS from adding its Kogge-Stone map);
the one with the larger slow setup slack at 10 ns is the twin, and its tightest clock at slow is
found by bisection on the period: the first ORFS run at its critical path at 10 ns (10 ns minus
its slow slack), then halving the interval, 5 runs in all, on a 0.01 ns grid; "meets" is setup and
hold slack >= 0 at slow with routed parasitics. Ours (both modes, with the twin's lookahead) runs
at 10 ns and at that tightest clock.

- Same rule for every column: CORE_UTILIZATION 65 % of the synthesized area, square core, every
  register on the rising edge of `clk`, I/O delays 20 % of the period (`block/constraint.sdc`;
  each run gets a copy with its own period as the literal ORFS reads abc's delay target from).
  `block/pdn.tcl` is the platform's power grid with its TopMetal straps at half the pitch and
  offset: the platform's need a core of 53.6 um in both directions (PDN-0185), more than a 65 %
  add8 or mul4 has. The detailed router stops after 10 iterations (ORFS: 64).
- Checks, per run: Icarus simulation of the synthesized and of the routed netlist (`block/tb/`,
  fixed-seed vectors against the RTL's arithmetic at the run's clock, with `lib/mezadd.v` and the
  kit's Verilog), OpenSTA at typ and slow on the routed netlist with its SPEF, power at typ from
  the testbench's own switching on the routed netlist (Icarus VCD, `read_vcd`, zero-delay models:
  no glitches in either column) beside ORFS's default-activity figure, the kit's
  `run_drc.py --no_density` on `6_final.gds` (zero `<item>`s in its merged `*_full.lyrdb`; a run
  without one is a crash, run again up to three runs in all, never stopped by the clock) and the
  kit's KLayout LVS against `write_cdl -include_fillers` with the kit's CDL and ours
  (`block/cdl.tcl`, from the sized xschem netlists): "Comparison mode: PASS" and equal transistor
  counts (ORFS's own `make lvs` does not work on this platform). When LVS fails, the extracted
  netlist is searched for our cells' signal pins on VDD/VSS and for nets joining two of their
  outputs. The twin's bisection runs are ORFS and STA only; the two twin runs shown are signed off.
- `block/report.tcl` writes `reports/block.md`: per design the twin's choice and bisection, and a
  table of every run (twin, ours tree, ours area; at the tightest clock and at 10 ns): full adders
  mapped, tree depth, our cells routed, simulations, cell and core area, utilization, WNS/TNS and
  hold slack at typ and slow, power from activity and ORFS's, DRC, LVS, shorts, run times; the
  loads on our cells' outputs; and the table "Against the twin at its tightest clock" that the
  targets `block_twin_<design>` read (ours in tree mode: slow WNS >= 0, cell area and activity
  power no larger than the twin's, and for the designs with a tree cell area <= 0.85 x the twin's).

`lib/mezadd.lef` is a routing abstract (`flow/abstract.py`, run by `make views`): Magic's pins and
SIZE with the layouts' exact Metal2/Metal3/via shapes as blockages, because Magic's merged
blockages left the router no access point on the 0.20 um Metal2 pins. `block/flow.tcl` refuses
to run when `lib/mezadd.lef` differs from the LEF regenerated from the layouts.

The last `make block` (this library: mirror28_x1, mirror28_x2, comp42_x1; 6 runs at once on 8
cores, 84 minutes): every run of every design simulates exact and passes LVS. Against the
stronger twin at its tightest clock (ours in tree mode; `reports/block.md`):

| design | twin, tightest clock | ours: slow WNS | cell area | activity power | full adders (depth) |
|---|---|---|---|---|---|
| add8 | Brent-Kung, 1.91 ns | +0.076 ns | 0.967 x | 0.989 x | 0 |
| mul4 | Kogge-Stone, 2.50 ns | -0.535 ns | 0.900 x | 0.966 x | 3 (2) |
| add16 | Kogge-Stone, 2.67 ns | +0.018 ns | 1.014 x | 1.008 x | 0 |
| add4x8 | Brent-Kung, 3.53 ns | +0.569 ns | 0.800 x | 0.868 x | 8 compressors (2) |
| mac8 | Brent-Kung, 5.07 ns | -0.897 ns | 0.757 x | 0.825 x | 49 (4) |
| add6x8 | Kogge-Stone, 3.81 ns | +0.085 ns | 0.804 x | 0.910 x | 31 (3) |

The sums of many operands win on every term (add4x8, add6x8: 0.80 x the area, less power, the
twin's clock met). The products do not meet the twin's clock: mac8's critical path at slow runs
through four SUM arcs of our cells, one per tree level (0.54, 0.58, 0.57 and 0.80 ns: 2.49 ns),
then the final Brent-Kung adder (2.6 ns); mul4 is also above 0.85 x in area (3 full adders in 87
cells). Our SUM arc at slow is the term to win back (the sizing loop bounds it against the
static reference, not against the kit's gates). add8 and add16 hold none of our cells in tree mode (a + b + ci is a
carry-propagate adder); they differ from the twin only by the tree rule's wrapper, which rebuilds
their `$macc` of three operands (the carry-in a 1-bit addend, which `maccmap` makes the final
adder's carry-in) before the same lookahead: add16 synthesizes to 191 kit cells against the twin's
184. In area mode every design is the smallest and misses every tight clock (add16's ripple
-3.13 ns, mac8's -2.72 ns); at 10 ns every run of ours meets at slow (least slack 0.466 ns, mac8 in
area mode). DRC: two runs of ours have one M1.b item each, both between two kit cells that the
placer abutted (add16 tree at 10 ns: `sg13g2_xor2_1` mirrored beside `sg13g2_decap_4`, edges
0.175 um apart; add6x8 tree at 3.81 ns: `sg13g2_decap_4` beside `sg13g2_and2_1`, 0.145 um), the
router reports nothing there; the twins of add8 (2), add4x8 (6) and add6x8 (1) have such items
too. `block_no_hooks` stays not met on them. Power from activity is lower than ours in every
tree design but add16; ORFS's default-activity figure, which grows with the number of cells it
assumes switching, is shown beside it in `reports/block.md`.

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
file (planted in `tests/targets.test`: a file it writes under build/ that skips one test).

`make release` (version from `VERSION`, or `make release VERSION=N.N.N`) regenerates the list and
refuses, naming the unmet rows, while any row is not met; otherwise it writes
`build/release/mezadd-VERSION.tar.gz` (lib/ with the LEF, Liberty, Verilog and datasheets, the
targets list, VERSION) and tags `vVERSION`. `tests/targets.test` proves the refusal and the
acceptance of a git copy whose rows are all met. The tag's author is stated in `flow/release.tcl`
("Mezadd release") and passed on git's command line, so a release needs no git identity of the user's.

Besides the measured figures, the list holds a row, not met, for every part of the specification
not built or not checked in CI as written: the serf10 and gdi10 8- and 16-bit stacks
(`stacks_serf_gdi`), the committed Liberty equal to a fresh characterization in CI
(`liberty_regen`), CI's wall time measured by CI on the commit it checks (`ci_minutes_ci`),
domino27's odd variant in a routed block (`domino_odd_block`), Icarus on mirror26, mirror32 and the
shipped `lib/mezadd.v` on every row (`icarus_all`), the specification's five-transistor XNOR
(`domino_xnor5`: domino27 keeps a sixth device, MP11, for K's full swing; see `cells/CIRCUITS.md`)
and the same-winner check for every topology (`loop_same_winner`: CI runs mirror28 on the quick
range). A row leaves the list only when its check runs in CI and passes; `block_slack_slow` (the
least slow setup and hold slack of the blocks with our cells, >= 0) is one that does.

## CI

`.ci/run` installs the Debian packages it uses by name when their command is missing (tcl,
make, python3, gnuplot-nox, git, tar, coreutils), checks the machine's EDA tools at the versions
the project is verified with (Magic 8.3.629, Netgen 1.5.321, xschem 3.4.7, ngspice-45, KLayout
0.30.8, Icarus Verilog 13.0 and its vvp, Yosys 0.69, OpenROAD 26Q2, OpenSTA 3.1.0), the
OpenROAD-flow-scripts tree (`FLOW_HOME`), the kit and the KLayout Python modules
(`$PYTHON_EXE`: klayout.db, klayout.lay), and stops naming any that is missing or at another
version; then it runs `make test`. It passes with HOME an empty folder or unset: every tool the
project runs gets a HOME of the project's own, `build/home` (`flow/env.tcl`), so nothing in a
user's `~/.xschem`, `~/.gnuplot`, `~/.klayout` or git configuration changes a result, and xschem
(which crashed with HOME unset) always finds its `.xschem` folder. `tests/all.tcl` starts the longest files
first, runs `nproc` files at once and prints each file's wall time and a closing stage-time line
(`MEZADD_TIMES=<file>` also writes them as Markdown), and before its closing "N passed, N failed"
line every failed test by file and name with the first lines of its report, so CI's tail says
which. `reports/stage_times.md` is such a run on 2 cores (`taskset -c 4,5`, the CI machine's
size; another CI run on two other cores at the same time), on a clean clone of 715a556 with HOME
an empty folder: 3262 s (54.4 min; the whole `.ci/run` 54.9 min), 574 passed, 0 failed, nothing
written into that HOME; the longest files are block.test (1287 s: every design synthesized in
both modes and three routed), liberty.test (1120 s) and abut.test (1060 s). That is within the
60-minute budget but over the target `ci_minutes` (45), which stays not met. The next saving is
the characterizer's re-simulation, one ngspice deck for many arcs (copies of the cell side by side
in one transient) instead of one process an arc.

## Known limits and notes

- The domino slice does not ripple: in its 4-bit stack a carry that rises while the next bit
  evaluates changes that bit's K = XNOR(B, CIN) after SUM's dynamic node has discharged on the
  old K, so rippled sums are wrong (`cell_domino27.test` asserts this finding). It is usable where
  A, B and CIN settle before CLK rises. The SERF and GDI stacks also add wrongly where a carry
  ripples (their single-slice swing REJECTION, compounded).
- Magic's R+C (`extresist`) netlist simulates slightly faster than the C-only one although
  it holds more capacitance (also seen in the toolchain notes); both are reported, the C-only one
  is the headline.
- ORFS's `make_tracks.tcl` for ihp-sg13g2 puts Metal2 tracks at a 0.42 um x-pitch while the
  tech LEF says 0.48; our pins follow the tech LEF. The router reaches them in the blocks
  (with the routing abstract, see below).
- The pass-transistor cells draw most of their energy from their input drivers (the bench's
  ideal sources); the reports give that input energy beside the supply energy.
- One finger of a device is at most the template's row (N 0.42 um, P 0.85 um); wider devices are
  fingers (rail devices) or a folded run (mirror28's carry mirror, two fingers at most).
- The library's mirror28 drives are chosen with each delay bounded, but the bound is relative to
  the static reference's carry (326.6 ps at ss), not to the kit's (224.4 ps): mirror28_x1's carry
  is still slower than the kit composition's in a ripple stack (`reports/stacks.md`). A ripple
  adder wants the carry judged as a chain (`make sweep DELAY=ripple16`) or the inverting chain.
- No mirror28 x4, no comp42 x2 and no domino27 meet their bound (see the drives above); a buffered
  output stage would be a topology of its own, and would not meet it either: before layout, at
  40 fF and ss, mirror28 with 4-finger output inverters gives 555 ps worst and with two more
  inverters per output (taper 1 : 2 : 4) about 495 ps; extraction adds some 20 %, against a
  bound of 557 ps. The sum mirror, one finger at most, is the limit.
- The kit's own cells, abutted by the placer, leave run_drc.py items that ORFS's router does not
  report: M1.b between `sg13g2_decap_4` and `sg13g2_xor2_1` (mirrored) or `sg13g2_and2_1` (in
  add16 and add6x8 with our cells, in runs where none of our cells is near), and M3.b in the twins
  of add8 (2) and add4x8 (6) (`reports/block.md`). Not investigated further: they are between kit
  cells, and the target `block_no_hooks` is left not met on them.
- KLayout 0.30.8 has segfaulted in the kit's sg13g2_maximal table (signal 11 in a worker
  thread), more often when the machine is loaded; the same GDS then runs clean. A crash is run
  again, up to three runs (`flow/drc.tcl attempts`), and is never a pass; in the sizing loop a
  batch that still crashes stops the loop, naming its candidates, and nothing is cached for it.
- Limits are counts, never seconds: no deck, simulation or search is stopped by the clock
  (`tests/rules.test` scans the product for a clock limit, a fault injector or an unstated
  switch). Each parallel run writes its own folder; shared caches (`build/kit/`, the loop's
  candidates) are renamed into place whole. The block testbenches state their seeds; the flow
  takes none (`block/common.mk`).
