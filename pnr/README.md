# pnr/ -- oxb_block, placed and routed by OpenROAD from the library's views

In the manner of an OpenROAD-flow-scripts platform + design folder, for this
library only: `config.tcl` (paths, floorplan, CTS, PDN, layers, STA corners),
`oxb_block.v` (the netlist), `oxb_block.sdc` (the constraints of SPEC.md 7.2:
one 100 MHz clock, I/O delays, load, derates, design rules), `scripts/`
(OpenROAD, OpenSTA and Magic Tcl, netgen Tcl).  `make pnr` builds it, `make
pnr-checks` checks it (both from `mk/pnr.mk`); it is stage `pnr` of `make test`
(results `pnr_drc`, `pnr_lvs`, `pnr_bodies`, `pnr_sta_tt_025C_1v80`,
`pnr_sta_ss_100C_1v60`, `pnr_sta_spec`, `pnr_sta_selftest`); everything is
written under `build/pnr/`.

The block (`oxb_block.v`): an 8-bit scan chain with every flop of the library
(`oxb__sdfxtp_1` x3, `oxb__sdfxtp_2`, `oxb__sdfrtp_1`/`_2` cleared by `rstn`
through a buffer `oxb__buf_8` (see Timing),
`oxb__sedfxtp_1` loading `din2` on `upd`, `oxb__sdfxtp_4` driving the
scan-out buffer `oxb__buf_8`), capture from a mux `oxb__mux2_1` that can rotate
the register, from a buffered input and from an inverted bit, three update
flops (`oxb__edfxtp_1` x2, `oxb__edfxtp_2`) driving the outputs through
`oxb__inv_4`/`oxb__inv_12` and `oxb__buf_16`, an id code from
`oxb__tiehi_1`/`oxb__tielo_1`, and the clock: input buffer `oxb__clkbuf_8`
(in the netlist), then a tree that OpenROAD's CTS builds.  Every logic cell
of `cells/` is used (checked in `1_floorplan.tcl` and again on the final
design in `5_finish.tcl`); the flow adds taps, end caps, decaps and fillers.
8 rows of 55.2 um, 64.4 x 54.4 um die.  Routing takes about 25 s on two
threads; the detailed router is capped at 20 iterations.

| step | script | what |
|------|--------|------|
| 1 | `1_floorplan.tcl` | 8 rows of `oxb_site` (R0/MX alternate), `place_endcaps -left_edge oxb__endcapl_4 -right_edge oxb__endcapr_4`, `place_tapcells oxb__tapvb_1 -distance 7`, global_connect of VPWR/VGND/VPB/VNB |
| 2 | `2_pdn.tcl`, `bias.tcl` | pdngen: met1 followpins on the rails, met4/met5 straps, VPWR/VGND pins on met5.  VPB/VNB: own met4 stripes with a via2/met3/via3 stack on each row's met2 strap, pins at the top die edge |
| 3 | `3_place.tcl` | pins, global placement with one site of padding left and right of the flops, detailed placement; CTS; decaps and fillers **before** routing (a gap would break the met2 straps); every row covered end to end |
| 4 | `4_route.tcl` | global + detailed route on met1..met4, via2 `M2M3_PR_R` as the default; fails on any DRT violation |
| 5 | `5_finish.tcl` | every logic cell present, DEF and Verilog (with supply/bias pins, for LVS; without them, `oxb_block.sta.v`, for OpenSTA) |
| 6 | `6_rcx.tcl` | per STA corner: OpenRCX with the kit's rules that `config.tcl` pairs with it (`sta_corners`), `build/pnr/rcx/<corner>.spef`; the log line `rcx corner ... rules ... spef ...` names the rules of each SPEF |
| STA | `sta.tcl` (OpenSTA, `-no_init`) | per corner: `build/lib/oxbiasscan__<corner>.lib`, `oxb_block.sta.v`, `oxb_block.sdc`, the corner's SPEF, propagated clock; lines `sta <key> ...` say what was used and measured; `write_sdc` gives the constraints as OpenSTA holds them (`build/pnr/sta/<corner>.{log,sdc}`); verdict `tcl/sta_block_ok.tcl` |
| STA vs spec | `tcl/sta_spec.tcl` | what OpenSTA used, read back from its logs, its written SDC and the extraction logs, against SPEC.md 7.2/7.3 (`tcl/spec.tcl`) |
| merge | `magic_merge.tcl` | Magic: kit tech LEF (vias) + DEF over the cells' `.mag`; every cell's dnwell repeated in the block; edge wells above the top and below the bottom row |
| DRC | `magic_drc.tcl` + KLayout | Magic drc(full) flat (errors named by instance), `sky130A_mr.drc` feol+beol, `sky130A.lydrc` with FEOL on |
| LVS | (`tcl/magic/extract_flat.tcl`), `netgen_lvs.tcl` | the block flattened with its own labels (the DEF pins) only and `extract unique`: a body joins VNB/VPB only through drawn taps, straps and vias; netgen vs OpenROAD's Verilog + `cells/*/*.spice` (flattened) |
| bodies | (`tcl/bodies_ok.tcl`) | on the same netlist: every nfet body is the block's VNB, every pfet body its VPB, no body on a source/drain node |

## Clock tree (OpenROAD `clock_tree_synthesis`)

CTS works with this library: `clock_tree_synthesis -buf_list {oxb__clkbuf_8
oxb__clkbuf_16} -root_buf oxb__clkbuf_16` on the net after the input buffer
(`ckb`, 6 flops).  It reports clkbuf_16 as root and characterization buffer
and clkbuf_8 as sink buffer, and builds a one-level H-tree of three
`oxb__clkbuf_16` (root + two branches) plus one `oxb__inv_1` as a dummy load
(to balance the 3:2 branches; its output is left open).  It does **not** pick
`oxb__clkbuf_8`: in this OpenROAD (26Q2) the branch buffers take the root
buffer's type (with `-buf_list oxb__clkbuf_8` alone and `-root_buf
oxb__clkbuf_16` all three were still clkbuf_16; without `-root_buf` all three
were clkbuf_8), and the sink buffer is only used for sink clustering, which
does not start for 6 sinks (tried `-sink_clustering_enable`, sizes 2..4,
`-sink_clustering_buffer`).  So `oxb__clkbuf_8` is instantiated as the clock
input buffer.  After CTS (tt Liberty, placement parasitics, the SDC's
derates): clock latency 0.38-0.42 ns, setup skew 0.01 ns, worst hold slack
0.44 ns, worst setup slack 7.7 ns at 10 ns (`build/pnr/3_place.log`).

## Timing (SPEC.md 7.2-7.4)

`oxb_block.sdc` holds the constraints of SPEC.md 7.2 as an SDC is written by
hand (clock `ck` 10.0 ns; 1.0 ns input delay on every signal input, 1.0 ns
output delay and 0.01 pF on every output, the tie outputs included;
`set_timing_derate -early 0.95` / `-late 1.05`, which OpenSTA applies to cell
and net delays; `set_max_transition 0.75`, `set_max_capacitance 0.2`,
`set_max_fanout 10` on the design).  `config.tcl` pairs each corner with the
kit's OpenRCX rules (SPEC.md 7.3): `tt_025C_1v80` with
`rules.openrcx.sky130A.nom.calibre`, `ss_100C_1v60` with `...max.calibre`.
The kit's `.spef_extractor` rules give 0.54x the capacitance (nom: 92 fF of
net capacitance in all against 171 fF; max: 190 fF).

`pnr_sta_<corner>` passes only with zero setup, hold, transition, capacitance
and fanout violations (OpenSTA's `sta::endpoint_violation_count max|min`,
`sta::max_slew_violation_count`, `sta::max_capacitance_violation_count`; the
fanout violators are counted in `report_check_types -max_fanout -violators`,
as `sta::max_fanout_violation_count` crashes OpenSTA 3.1.0); each count must
agree with OpenSTA's worst slack of its kind; a crash, a log without its last
line, no endpoint timed or a driver the SPEF did not annotate is a FAIL (the
dummy load CTS adds has an open output: no net, listed as `open_driver`).
Setup counts OpenSTA's max checks (recovery of `RESET_B` too), hold its min
checks (removal too).  Measured (`make pnr-test` prints this table; ns):

| corner | RC | timed endpoints | WNS | TNS | worst setup slack | worst hold slack | violations setup/hold/transition/capacitance/fanout |
|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | nom | 37 | 0.000 | 0.000 | 7.652 (`q0`) | 0.461 (`u_s4/RESET_B` removal) | 0/0/0/0/0 |
| ss_100C_1v60 | max | 37 | 0.000 | 0.000 | 6.844 (`q0`) | 0.137 (`u_s5/RESET_B` removal) | 0/0/0/0/0 |

Worst design-rule slacks at ss: transition 0.13 ns (`u_s3/Q`, 0.62 ns),
capacitance 0.14 pF, fanout 2 (`se`, 8 scan enables).

- **The reset's removal check at ss.**  With `rstn` wired straight to the
  flops, RESET_B was released 1.0 ns after the clock edge (the input delay)
  while the capture clock arrived 0.66 ns late (derated 1.05) and the removal
  time was 0.36 ns: hold slack -0.018 ns at `u_s4`/`u_s5` (ss, max RC).  The
  netlist now buffers the reset (`u_rst`, `oxb__buf_8`): +0.137 ns.  Two
  `oxb__inv_1` in series instead gave a placement where the router left one
  met2 spacing violation (net `s5` at `u_s5`) after 20 iterations.
- `pnr_sta_spec` reads back (never from `spec/`) the clock's port and
  period, every input's and output's delay, every output's load, the derates
  of every early/late cell/net delay path, the three design rules from the SDC
  that OpenSTA wrote, the Liberty (library, temperature, voltage) from its
  log, and the rules file of the SPEF it read from the extraction log, and
  compares each with `tcl/spec.tcl` (92 values at two corners, within 1e-9).
  Its damage cases (`tests/cases/damage/sta.tcl`): derate late 1.04,
  max_transition 0.76, clock period 10.01 (one step of 0.01 ns past), the ss
  corner paired with nom rules; each twin at the specification's value passes.
  The zero-violation gate: `q1`'s output delay raised to leave -0.001 ns setup
  slack at ss fails `pnr_sta_ss_100C_1v60` with "setup violations 1", +0.001
  ns passes.  `pnr_sta_selftest` (`tests/sta_selftest.sh`): OpenSTA killed
  while it reads its netlist (a FIFO half written), this run's log cut, with
  no exit status or 139, no endpoint timed, a driver not annotated, a
  negative slack with no violation counted, and spec tests that cannot read
  a value back: each a FAIL; this run's logs: PASS.

## What the merged block needed (each found by its checks)

- **hvtp.2 / psdm.1 between rows.**  Magic derives hvtp (pfet + 0.18) and psdm
  (p-diff + 0.125); the drive cells and decaps ended 0.06-0.14 short of the
  VPWR edge, so two rows sharing a rail met with gaps that Magic's GDS writer
  bridged in the parent with steps, and a step came within 0.38 of a third
  cell.  Now every hvt-pfet cell covers its width with hvtp and psdm to 0.20
  past the rail (template: `oxb::hvtp_cover`), so neighbouring rows overlap;
  the block's top and bottom rows get edge wells (`oxb::edge_wells`) so psdm
  does not straddle the dnwell edge.  The tap's p-tap psdm was moved inside
  the cell (it reached 0.02 past its edge, 0.33 from a drive cell's psdm).
  The DRC contexts now have four rows (the cell beside every other cell;
  every other cell in a row of their own above it; the cell repeated; the
  others in another order); with the old cells they show psdm.1/psdm.2 in
  four contexts.  They did not reproduce the exact hvtp.2 triple of the
  block (decap_4 below decap_8 one site off, tielo beside it).
- **met1.2 at the clock buffers.**  Magic's `lef write -hide` clears a band of
  twice the spacing around each pin, real metal included: the buffers' gate
  strap (0.19 above the X strap) was missing from the OBS and the router put
  a via on X 0.115 from it.  `tcl/magic/lef.tcl` now writes the routing
  layers exactly (wells still from `-hide`), and `lef_pins` checks that every
  li1/met1 shape lies under a pin or an OBS and that every pin rect is on its
  own net.
- **Pins a router cannot reach.**  The flops were packed so that CLK (under
  the cn met2 crossing), SCD/D (sb riser beside it), SCE/DE (boxed in met1)
  and Q (under the SB met2 bar) had no legal access; the mux's A1 neither.
  The cells now bring these pins out on met1 to spots where a via1 (and a
  via2) fits (labelled as the pin; SB now crosses on poly), and the mux's
  A0/A1 li run up over the pfets.  A pin with such labelled met1 is abstracted
  as that met1 only (its li1 and the rest of its net as OBS: a router mcon on
  the clock buffers' X li1 came within 0.19 of the cells' own, mcon.2).
- **via2 between the straps.**  The only free met2 in a row is the 0.62 band
  between the VPB and VNB straps; the default `M2M3_PR` (met2 0.28 x 0.37)
  does not fit there, and the router ran met2 across the straps instead.
  `detailed_route_set_default_via M2M3_PR_R` (0.37 x 0.28) fits.
- One site of placement padding beside the flops (pins near both edges); the
  padding sites take fillers.

Findings worth knowing:
- netgen alone does not see VNB merged into the substrate (no device sits on
  the substrate, so the netlists are identical); `pnr_lvs` also rejects any
  `merge ... "VSUBS"` in the extraction.  Without the repeated dnwell the
  extraction merges every VNB into VSUBS.
- LVS does not see a missing tap either (the cells' well labels name the
  wells); `pnr_bodies` does.
- Magic `drc listall` reports only what lies under the box.
- Magic 8.3.629 reads a `MASKHINTS_` property from a `.mag` but writes it
  back empty (`property MASKHINTS_X ...` also takes lambda, not internal
  units); the template writes the line into the saved file.
- Detailed routing converges in the first iterations now; DRT's "stubborn
  tiles" iterations took ~3 min each when a few violations were left.
- **A bias stack beside a flop pin.**  The VPB/VNB stacks had 0.52 x 0.52
  met3 pads; where one fell 0.27 from `oxb__sdfrtp_1`'s CLK pad the router
  had no legal via2 on the pin and ran met1 through the cell (two shorts
  left after 64 iterations).  The pads are now 0.32 x 0.76 (met3 min area
  0.24), which leaves 0.37.

