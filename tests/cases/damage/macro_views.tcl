# macro_views.tcl -- damage cases of the bank's (oxb_cfg8x8) views that need
# no layout built in the copy: macro.func (Icarus on the bank's structural
# Verilog against tests/cases/oxb_cfg8x8_tb.v's own reference), macro.lef_pins
# (every pin RECT of the Magic LEF on a labelled shape of its net) and
# macro.lef_equal (the regenerated LEF equals macro/oxb_cfg8x8.lef, tcl/viewcmp.tcl).
# The bank's regenerated LEF and layout are seeds of this run's build.
damage::group macro_views {
    what "oxb_cfg8x8: its regenerated LEF and layout seeded; its Verilog, LEF and committed LEF edited"
    seed {build/macro/oxb_cfg8x8.lef build/macro/mag/oxb_cfg8x8.mag}
}
# ---- function: word 4's second slice (B5) written by word 5's enable
damage::pair macro_func_we {group macro_views gate "bank function (macro.func)" kind "one slice on another word's enable"
    limit "the bench's reference at every check"
} {
    value "A5's and B5's instances written in the other order (the same connections)"
    edit {
        set a5 {    oxb_cfg_tile A5 (Q[31], DIN[0], DIN[1], DIN[2], DIN[3], clkb, WE[4], sceb, Q[32], Q[33], Q[34], Q[35], Q[31], VGND, VPWR, VNB, VPB);}
        set b5 {    oxb_cfg_tile B5 (Q[35], DIN[4], DIN[5], DIN[6], DIN[7], clkb, WE[4], sceb, Q[36], Q[37], Q[38], Q[39], Q[31], VGND, VPWR, VNB, VPB);}
        damage::replace macro/oxb_cfg8x8.v "$a5\n$b5" "$b5\n$a5"
    }
    expect {macro.func {}}
} {
    value "B5's WE pin on WE\[5\] instead of WE\[4\]"
    edit {damage::replace macro/oxb_cfg8x8.v {DIN[7], clkb, WE[4], sceb, Q[36]} {DIN[7], clkb, WE[5], sceb, Q[36]}}
    expect {macro.func {FAIL \S+.*: Q=[0-9a-f]+ expected [0-9a-f]+}}
}
# ---- LEF pins: pin SI (not the first pin), met4, one grid step beyond its shape
damage::case macro_lef_pin_in_inside {group macro_views side inside gate "bank LEF pins (macro.lef_pins)"
    kind "pin SI on its shape" limit "pin on its labelled shape, to 1 nm"
    value "pin SI's top edge one grid step in (10.285 -> 10.280): still on its shape, its label inside (a met4 pin may cover less than its shape; li1/met1 may not)"
    edit {damage::replace build/macro/oxb_cfg8x8.lef "RECT 69.950 0.000 70.250 10.285" "RECT 69.950 0.000 70.250 10.280"}
    expect {macro.lef_pins {}}
}
damage::case macro_lef_pin_out_past {group macro_views side past gate "bank LEF pins (macro.lef_pins)"
    kind "pin SI beyond its shape" limit "pin on its labelled shape, to 1 nm"
    value "pin SI's right edge one grid step out (70.250 -> 70.255)"
    edit {damage::replace build/macro/oxb_cfg8x8.lef "RECT 69.950 0.000 70.250 10.285" "RECT 69.950 0.000 70.255 10.285"}
    expect {macro.lef_pins {1 faults: pin SI: met4 RECT 69950 0 70255 10285 is not on layout paint}}
}
# ---- LEF equality: the committed pin SI's x1
damage::pair macro_lef_equal {group macro_views gate "bank regenerated LEF = committed (macro.lef_equal)"
    kind "a coordinate of pin SI, larger" limit "equal to 0.0005 um"
} {
    value "committed pin SI x1 70.250 -> 70.2502 (the same database unit)"
    edit {damage::replace macro/oxb_cfg8x8.lef "RECT 69.950 0.000 70.250 10.285" "RECT 69.950 0.000 70.2502 10.285"}
    expect {macro.lef_equal {}}
} {
    value "committed pin SI x1 70.250 -> 70.255 (one grid step)"
    edit {damage::replace macro/oxb_cfg8x8.lef "RECT 69.950 0.000 70.250 10.285" "RECT 69.950 0.000 70.255 10.285"}
    expect {macro.lef_equal {token \d+ is '70\.255', regenerated '70\.250' \(RECT; LEF numbers must be equal.*\) in cell oxb_cfg8x8, pin SI}}
}
