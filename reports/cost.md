# Where the CPU goes (`make cost-report`, tcl/cost.tcl)

From the build of the last `make test` (2026-12-17 21:17 UTC): CPU = user + sys of each stage's
sub-make and every tool under it.  CPU s on a loaded machine of hyper-threads run high; compare runs made alike.

| stage | CPU s | wall s | baseline CPU s | ratio |
|---|---|---|---|---|
| env | 38 | 24 | 60 | 0.63 |
| layout | 41 | 6 | 40 | 1.02 |
| drc | 1431 | 204 | 1294 | 1.11 |
| lvs | 59 | 9 | 48 | 1.22 |
| sim | 57 | 10 | 394 | 0.14 |
| views | 3501 | 518 | 3326 | 1.05 |
| pnr | 115 | 76 | 131 | 0.88 |
| macro | 144 | 28 | 196 | 0.73 |
| checks | 1834 | 252 | 1644 | 1.12 |
| damage | 2185 | 327 | 2070 | 1.06 |
| figures | 452 | 67 | 572 | 0.79 |
| **all** | **9857** | | **9776** | **1.01** |

Characterization, per cell and corner: the ngspice session's wall seconds (one thread; under `make -j` on
as many cores as jobs, about its CPU) and its transients by kind (a search of N rounds is N transients).

| cell | corner | ngspice s | transients | by kind |
|---|---|---|---|---|
| `oxb__buf_16` | ss_100C_1v60 | 60.618 | 49 | delay, transition, power tables 49 |
| `oxb__buf_16` | tt_025C_1v80 | 58.476 | 49 | delay, transition, power tables 49 |
| `oxb__buf_8` | ss_100C_1v60 | 20.019 | 49 | delay, transition, power tables 49 |
| `oxb__buf_8` | tt_025C_1v80 | 18.063 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_16` | ss_100C_1v60 | 62.844 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_16` | tt_025C_1v80 | 50.231 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_8` | ss_100C_1v60 | 21.252 | 49 | delay, transition, power tables 49 |
| `oxb__clkbuf_8` | tt_025C_1v80 | 18.062 | 49 | delay, transition, power tables 49 |
| `oxb__decap_4` | ss_100C_1v60 | 0.208 | 0 |  |
| `oxb__decap_4` | tt_025C_1v80 | 0.137 | 0 |  |
| `oxb__decap_8` | ss_100C_1v60 | 0.247 | 0 |  |
| `oxb__decap_8` | tt_025C_1v80 | 0.229 | 0 |  |
| `oxb__edfxtp_1` | ss_100C_1v60 | 140.22 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_1` | tt_025C_1v80 | 117.851 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_2` | ss_100C_1v60 | 149.341 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__edfxtp_2` | tt_025C_1v80 | 126.065 | 175 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 72, pulse-width searches 36, input capacitance 1, leakage states 16 |
| `oxb__endcapl_4` | ss_100C_1v60 | 0.162 | 0 |  |
| `oxb__endcapl_4` | tt_025C_1v80 | 0.168 | 0 |  |
| `oxb__endcapr_4` | ss_100C_1v60 | 0.161 | 0 |  |
| `oxb__endcapr_4` | tt_025C_1v80 | 0.15 | 0 |  |
| `oxb__fill_1` | ss_100C_1v60 | 0.161 | 0 |  |
| `oxb__fill_1` | tt_025C_1v80 | 0.174 | 0 |  |
| `oxb__fill_2` | ss_100C_1v60 | 0.159 | 0 |  |
| `oxb__fill_2` | tt_025C_1v80 | 0.15 | 0 |  |
| `oxb__fill_4` | ss_100C_1v60 | 0.162 | 0 |  |
| `oxb__fill_4` | tt_025C_1v80 | 0.148 | 0 |  |
| `oxb__fill_8` | ss_100C_1v60 | 0.172 | 0 |  |
| `oxb__fill_8` | tt_025C_1v80 | 0.171 | 0 |  |
| `oxb__inv_1` | ss_100C_1v60 | 3.098 | 49 | delay, transition, power tables 49 |
| `oxb__inv_1` | tt_025C_1v80 | 2.669 | 49 | delay, transition, power tables 49 |
| `oxb__inv_12` | ss_100C_1v60 | 30.055 | 49 | delay, transition, power tables 49 |
| `oxb__inv_12` | tt_025C_1v80 | 31.546 | 49 | delay, transition, power tables 49 |
| `oxb__inv_4` | ss_100C_1v60 | 6.603 | 49 | delay, transition, power tables 49 |
| `oxb__inv_4` | tt_025C_1v80 | 8.226 | 49 | delay, transition, power tables 49 |
| `oxb__mux2_1` | ss_100C_1v60 | 36.058 | 147 | delay, transition, power tables 147 |
| `oxb__mux2_1` | tt_025C_1v80 | 38.476 | 147 | delay, transition, power tables 147 |
| `oxb__sdfrtp_1` | ss_100C_1v60 | 230.187 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_1` | tt_025C_1v80 | 220.638 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_2` | ss_100C_1v60 | 249.453 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfrtp_2` | tt_025C_1v80 | 257.799 | 303 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 45, clear arc tables 49, recovery searches 9, removal searches 9, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_1` | ss_100C_1v60 | 170.458 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_1` | tt_025C_1v80 | 161.888 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_2` | ss_100C_1v60 | 171.704 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_2` | tt_025C_1v80 | 167.957 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_4` | ss_100C_1v60 | 208.004 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sdfxtp_4` | tt_025C_1v80 | 225.978 | 227 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 108, pulse-width searches 36, input capacitance 1, leakage states 32 |
| `oxb__sedfxtp_1` | ss_100C_1v60 | 217.454 | 295 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 144, pulse-width searches 36, input capacitance 1, leakage states 64 |
| `oxb__sedfxtp_1` | tt_025C_1v80 | 239.319 | 295 | delay, transition, power tables 49, constraint reference runs 1, setup/hold searches 144, pulse-width searches 36, input capacitance 1, leakage states 64 |
| `oxb__tapvb_1` | ss_100C_1v60 | 0.151 | 0 |  |
| `oxb__tapvb_1` | tt_025C_1v80 | 0.167 | 0 |  |
| `oxb__tiehi_1` | ss_100C_1v60 | 0.177 | 0 |  |
| `oxb__tiehi_1` | tt_025C_1v80 | 0.209 | 0 |  |
| `oxb__tielo_1` | ss_100C_1v60 | 0.188 | 0 |  |
| `oxb__tielo_1` | tt_025C_1v80 | 0.224 | 0 |  |

Median session: combinational cells 25.7 s (16 cell-corners), sequential cells 189.9 s (16; figure
`char_flop_median`, goal <= 60 s with 1x1 constraint tables).

Projection (session seconds, transients' share as measured): today 8 combinational cells with devices and 8 sequential;
with the open issues' cells (10 logic, 4 flops: SPEC.md 3.2, 3.3) at tt and ss, 5480 s; with 3x3 constraint
tables (the searches are 43 % of a flop's transients: nine points each) 21205 s; each further corner adds
half of that again (10603 s).  The plan to stay within 60 minutes on 2 cores is SPEC.md 10.1's.
