# lef.tcl -- damage cases of the LEF checks: <cell>.lef_pins (every pin RECT
# on a labelled shape of its net, every li1/met1 shape under a pin or OBS:
# exact, to the nm) and <cell>.lef_equal (regenerated LEF = committed: every
# number equal to 0.0005 um, tcl/viewcmp.tcl).
damage::group lef_inv {
    what "oxb__inv_1: its regenerated and committed LEF edited"
    prebuild {build/lef/oxb__inv_1.lef build/mag/oxb__inv_1.mag}
}
damage::case lef_pin_split_inside {
    group lef_inv side inside gate "LEF pins" kind "pin on its shape" limit "pin = shape, to 1 nm"
    value "pin A's RECT split in two at x 0.690 (the same area)"
    edit {damage::replace build/lef/oxb__inv_1.lef "RECT 0.605 2.300 0.775 3.300" "RECT 0.605 2.300 0.690 3.300 ;\n        RECT 0.690 2.300 0.775 3.300"}
    expect {oxb__inv_1.lef_pins {}}
}
damage::case lef_pin_out_past {
    group lef_inv side past gate "LEF pins" kind "pin beyond its shape" limit "pin = shape, to 1 nm"
    value "pin A's right edge one grid step out (0.775 -> 0.780)"
    edit {damage::replace build/lef/oxb__inv_1.lef "RECT 0.605 2.300 0.775 3.300" "RECT 0.605 2.300 0.780 3.300"}
    expect {oxb__inv_1.lef_pins {pin A: li1 RECT .* is not on layout paint}}
}
damage::case lef_pin_in_past {
    group lef_inv side past gate "LEF pins" kind "shape beyond its pin" limit "pin = shape, to 1 nm"
    value "pin A's right edge one grid step in (0.775 -> 0.770): li1 left under no pin"
    edit {damage::replace build/lef/oxb__inv_1.lef "RECT 0.605 2.300 0.775 3.300" "RECT 0.605 2.300 0.770 3.300"}
    expect {oxb__inv_1.lef_pins {li1 shape .* is under no pin or OBS}}
}
foreach {side sign} {up + down -} {
    damage::pair lef_equal_$side [list group lef_inv gate "regenerated LEF = committed" \
        kind "a coordinate, [expr {$side eq "up" ? "larger" : "smaller"}]" limit "equal to 0.0005 um"] [list \
        value "committed pin A x1 0.775 -> 0.775${sign}0.0002 (the same database unit)" \
        edit [list damage::replace cells/oxb__inv_1/oxb__inv_1.lef "RECT 0.605 2.300 0.775 3.300" "RECT 0.605 2.300 [format %.4f [expr 0.775${sign}0.0002]] 3.300"] \
        expect {oxb__inv_1.lef_equal {}}] [list \
        value "committed pin A x1 0.775 -> 0.775${sign}0.005 (one grid step)" \
        edit [list damage::replace cells/oxb__inv_1/oxb__inv_1.lef "RECT 0.605 2.300 0.775 3.300" "RECT 0.605 2.300 [format %.3f [expr 0.775${sign}0.005]] 3.300"] \
        expect {oxb__inv_1.lef_equal {token \d+ is '0\.7[78]0', regenerated '0\.775' \(RECT; LEF numbers must be equal}}]
}
# the same on the output pin Y (the second signal pin, not the first):
# each pin is judged on its own
damage::case lef_pin_y_split_inside {
    group lef_inv side inside gate "LEF pins" kind "pin Y on its shape" limit "pin = shape, to 1 nm"
    value "pin Y's RECT split in two at y 3.000 (the same area)"
    edit {damage::replace build/lef/oxb__inv_1.lef "RECT 0.980 1.360 1.150 4.865" "RECT 0.980 1.360 1.150 3.000 ;\n        RECT 0.980 3.000 1.150 4.865"}
    expect {oxb__inv_1.lef_pins {}}
}
damage::case lef_pin_y_out_past {
    group lef_inv side past gate "LEF pins" kind "pin Y beyond its shape" limit "pin = shape, to 1 nm"
    value "pin Y's right edge one grid step out (1.150 -> 1.155), pin A intact"
    edit {damage::replace build/lef/oxb__inv_1.lef "RECT 0.980 1.360 1.150 4.865" "RECT 0.980 1.360 1.155 4.865"}
    expect {oxb__inv_1.lef_pins {pin Y: li1 RECT .* is not on layout paint}}
}
damage::case lef_pin_y_in_past {
    group lef_inv side past gate "LEF pins" kind "shape beyond pin Y" limit "pin = shape, to 1 nm"
    value "pin Y's top edge one grid step in (4.865 -> 4.860): li1 of Y left under no pin"
    edit {damage::replace build/lef/oxb__inv_1.lef "RECT 0.980 1.360 1.150 4.865" "RECT 0.980 1.360 1.150 4.860"}
    expect {oxb__inv_1.lef_pins {li1 shape .* is under no pin or OBS}}
}
damage::pair lef_equal_y {group lef_inv gate "regenerated LEF = committed" kind "a coordinate of pin Y, larger" limit "equal to 0.0005 um"} {
    value "committed pin Y x1 1.150 -> 1.1502 (the same database unit)"
    edit {damage::replace cells/oxb__inv_1/oxb__inv_1.lef "RECT 0.980 1.360 1.150 4.865" "RECT 0.980 1.360 1.1502 4.865"}
    expect {oxb__inv_1.lef_equal {}}
} {
    value "committed pin Y x1 1.150 -> 1.155 (one grid step)"
    edit {damage::replace cells/oxb__inv_1/oxb__inv_1.lef "RECT 0.980 1.360 1.150 4.865" "RECT 0.980 1.360 1.155 4.865"}
    expect {oxb__inv_1.lef_equal {token \d+ is '1\.155', regenerated '1\.150' \(RECT; LEF numbers must be equal.*\) in cell oxb__inv_1, pin Y}}
}
