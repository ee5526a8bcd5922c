# Tool and kit versions

Written by `tclsh tcl/versions.tcl`; the expected versions are the table in that file.
A version other than the expected one fails (exit 1): the checks compare regenerated LEF and
Liberty with the committed ones, which these versions made (reasons in the script's header).

| tool | version | expected | path | |
|---|---|---|---|---|
| magic | 8.3.629 | 8.3.629 | /usr/local/bin/magic | ok |
| netgen | 1.5.321 | 1.5.321 | /usr/local/bin/netgen | ok |
| ngspice | 45 | 45 | /usr/local/bin/ngspice | ok |
| klayout | 0.30.8 | 0.30.8 | /usr/local/bin/klayout | ok |
| sta | 3.1.0 | 3.1.0 | /usr/local/bin/sta | ok |
| openroad | 26Q2 | 26Q2 | /usr/local/bin/openroad | ok |
| iverilog | 13.0 | 13.0 | /usr/local/bin/iverilog | ok |
| vvp | 13.0 | 13.0 | /usr/local/bin/vvp | ok |
| tclsh | 8.6.16 | 8.6.* | /usr/bin/tclsh | ok |
| make | 4.4.1 | 4.* | /usr/bin/make | ok |
| yosys | 0.69+post | 0.69* (not used) | /usr/local/bin/yosys | not checked |

Kit `/opt/pdk/sky130A` (`.config/nodeinfo.json`):

| field | value | expected | |
|---|---|---|---|
| node | sky130A | sky130A | ok |
| build.open_pdks | 1.0.493 | 1.0.493 | ok |
| commit.open_pdks | 3e0e31dcce8519a7dbb82590346db16d91b7244f | 3e0e31dcce8519a7dbb82590346db16d91b7244f | ok |
| primitive.sky130_fd_pr | afc63d29f811b65b9888b2133fd3348eefc92046 | afc63d29f811b65b9888b2133fd3348eefc92046 | ok |
| stdcells.sky130_fd_sc_hd | 2a8fc299668dd3f225a67676d5d9c140bd6483a3 | 2a8fc299668dd3f225a67676d5d9c140bd6483a3 | ok |
| build.magic | 8.3.528 | - | recorded |
