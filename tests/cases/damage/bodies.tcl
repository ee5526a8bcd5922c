# bodies.tcl -- damage cases of the body check (tcl/bodies_ok.tcl on the
# cell's context extracted flat with the context's own labels only, its
# straps joined to two labelled columns, so a body is named only by what it
# reaches); the check named is <cell>.bodies.  The limit: every nfet body on
# VNB, every pfet body on VPB, through taps and straps, and no body on a
# source/drain node (a rail).
# A case adds a tap to oxb__inv_1 (every inv_1 of the context gets it): the
# just-inside twin ties it to the body's own met2 strap, the past case joins
# it on li1 to the source that goes to the rail.
damage::group bodies_inv {
    what "oxb__inv_1: a body tap added to its layout; its body-check context extracted flat in the copy"
    prebuild {build/ctxb/oxb__inv_1/bodies.spice}
}
set endcell "oxb::end_cell oxb__inv_1 \$outdir"
# the p-tap in the isolated pwell, left of the gate above the nfet (its
# licon at y 2.515..2.685, li1 2.435..2.765)
set ptap "oxb::rect psubdiff 0.18 2.25 0.43 2.95\noxb::diffcon psubdiffcont 0.315 2.25 2.95 0.12\n"
damage::pair bodies_nfet_on_vgnd {
    group bodies_inv gate "bodies" kind "nfet body (isolated pwell) tied to a rail" limit "nfet bodies on VNB only"
} [list \
    value "a p-tap in the pwell reaching the VNB strap: mcon, met1 down over the nfet source, via1 onto the strap" \
    edit [list damage::replace cells/oxb__inv_1/oxb__inv_1.tcl $endcell \
              "${ptap}oxb::rect viali 0.23 2.515 0.40 2.685\noxb::rect metal1 0.155 1.355 0.475 2.76\noxb::rect via1 0.185 1.37 0.445 1.63\n$endcell"] \
    expect {oxb__inv_1.bodies {}}] [list \
    value "the same p-tap joined on li1 to the nfet source (VGND)" \
    edit [list damage::replace cells/oxb__inv_1/oxb__inv_1.tcl $endcell \
              "${ptap}oxb::rect locali 0.23 1.60 0.40 2.765\n$endcell"] \
    expect {oxb__inv_1.bodies {nfet_01v8 body 'VNB' is also a source/drain node}}]
damage::pair bodies_pfet_on_vpwr {
    group bodies_inv gate "bodies" kind "pfet body (nwell) tied to a rail" limit "pfet bodies on VPB only"
} [list \
    value "an n-tap in the bottom nwell strip (joined to the pfet nwell through dnwell) reaching the VPB strap through mcon and via1" \
    edit [list damage::replace cells/oxb__inv_1/oxb__inv_1.tcl $endcell \
              "oxb::rect nsubdiff 0.95 0.39 1.20 0.81\noxb::diffcon nsubdiffcont 1.075 0.39 0.81 0.12\noxb::via_to_m2 1.075 0.60\n$endcell"] \
    expect {oxb__inv_1.bodies {}}] [list \
    value "an n-tap in the pfet nwell above the pfet, under the li1 of the pfet source (VPWR)" \
    edit [list damage::replace cells/oxb__inv_1/oxb__inv_1.tcl $endcell \
              "oxb::rect nsubdiff 0.18 5.00 0.43 5.40\noxb::diffcon nsubdiffcont 0.315 5.00 5.40 0.12\n$endcell"] \
    expect {oxb__inv_1.bodies {pfet_01v8_hvt body 'VPB' is also a source/drain node}}]
