# xor.tcl -- damage cases of the "no kit look-alike" check (klayout/xor_kit.py);
# the check named is <cell>.xor_kit.  The limit: at every placement against
# every same-width kit cell, the diff+poly+met1 XOR inside the kit cell's
# window is at least 0.40 of our diff+poly+met1 area there (rel_window).
# The look-alike is sky130_fd_sc_hd__inv_1's diff/poly/met1, read at run time
# from $PDK_ROOT (tests/xor_kit_copy.py), named oxb__inv_1 inside our
# prBoundary (235/4, 1.38 x 5.44) and written over the copy's GDS.
damage::group xor_inv {
    what "oxb__inv_1's GDS replaced by the kit's sky130_fd_sc_hd__inv_1, placed and shifted"
    prebuild {build/gds/oxb__inv_1.gds}
}
namespace eval xorcase {
    # the kit cell's three layers at PLACE (origin/top), moved right by DX um
    proc copy {place dx} {
        damage::writes build/gds/oxb__inv_1.gds
        damage::run {*}$::env(KLAYOUT) -r tests/xor_kit_copy.py \
            -rd kit=$::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd -rd kitcell=sky130_fd_sc_hd__inv_1 \
            -rd cell=oxb__inv_1 -rd lef=cells/oxb__inv_1/oxb__inv_1.lef -rd out=build/gds/oxb__inv_1.gds \
            -rd place=$place -rd dx=$dx
    }
    # the deciding value, against the kit inv_1 (whichever placement is closest)
    variable measure {build/xor/oxb__inv_1.txt {^closest sky130_fd_sc_hd__inv_1 \S+ window_xor_um2 \S+ our_window_um2 \S+ rel_window (\S+)$}}
}
set xorcase::common [list group xor_inv gate "no kit look-alike" limit "rel_window >= 0.40" measure $xorcase::measure]
foreach place {origin top} {
    damage::case xor_copy_${place}_past [dict merge $xorcase::common [list side past \
        kind "kit cell copied, $place placement" value "sky130_fd_sc_hd__inv_1 unchanged at the $place placement" \
        edit [list xorcase::copy $place 0] near {0 0.0001} \
        expect [list oxb__inv_1.xor_kit "LOOKALIKE sky130_fd_sc_hd__inv_1@$place: .* = 0\\.0000 of ours .* below the threshold 0\\.40"]]]
}
# dx 0.140 -> rel_window 0.394, 0.145 -> 0.409 (one 5 nm grid step moves it 0.015;
# the closest placement is the mirrored one: inv_1 is nearly symmetric)
damage::pair xor_shift [dict merge $xorcase::common {kind "kit cell copied, shifted sideways"}] {
    value "sky130_fd_sc_hd__inv_1 at the origin moved right 0.145 um"
    edit {xorcase::copy origin 0.145} near {0.409 0.005}
    expect {oxb__inv_1.xor_kit {}}
} {
    value "sky130_fd_sc_hd__inv_1 at the origin moved right 0.140 um"
    edit {xorcase::copy origin 0.140} near {0.394 0.005}
    expect {oxb__inv_1.xor_kit {LOOKALIKE sky130_fd_sc_hd__inv_1@origin-MY: .* = 0\.39\d+ of ours .* below the threshold 0\.40}}
}
