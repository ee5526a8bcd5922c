# edits.tcl -- deliberate test bugs: each entry plants one fault (or, for an
# inside twin, a harmless change) in a scratch copy of one kit model file,
# which tests/kit_models.tcl's self-test then gives to the check in place of
# the kit's file.  Never applied to the kit itself.  Each entry:
#   tag side file edit expect
# side: past (the check must FAIL, its output matching the regexp expect)
# or inside (it must PASS); file: relative to $PDK_ROOT/$PDK; edit: an edit
# proc of the self-test (km::e_<op>) and its arguments, or "missing" (the
# file is not there).
set fet libs.tech/combined/continuous/models_fet.spice
set dio libs.tech/combined/continuous/models_diodes.spice
set nw  libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
set ps2dn sky130_fd_pr__model__parasitic__diode_ps2dn
set pw2dn sky130_fd_pr__model__parasitic__diode_pw2dn
return [list \
    nfet_agidl_past    past   $fet {set nshort_model.17 agidl 1e-30} \
        {section tt: sky130_fd_pr__nfet_01v8 has a GIDL parameter != 0 in 1 of 48 bins: nshort_model\.17 \(libs\.tech/combined/continuous/models_fet\.spice:[0-9]+\): agidl = 1e-30$} \
    nfet_agidl_inside  inside $fet {set nshort_model.17 agidl 0.0e+00} {} \
    nfet_agidl_neg     past   $fet {set nshort_model.17 agidl -1e-30} \
        {nshort_model\.17 \([^)]*\): agidl = -1e-30$} \
    nfet_lagidl_past   past   $fet {add nshort_model.30 {+ lagidl = 1e-20}} \
        {nshort_model\.30 \([^)]*\): lagidl = 1e-20} \
    nfet_lagidl_inside inside $fet {add nshort_model.30 {+ lagidl = 0}} {} \
    nfet_no_agidl      past   $fet {del nshort_model.5 agidl} \
        {could not be read: nshort_model\.5 \([^)]*\) gives no agidl} \
    nfet_agidl_expr    past   $fet {set nshort_model.5 agidl {{0*1}}} \
        {could not be read: nshort_model\.5 \([^)]*\): agidl = \{0\*1\} is not a plain number} \
    special_agidl_past past   libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8__ss.pm3.spice {set sky130_fd_pr__special_nfet_01v8__model.1 agidl 1e-30} \
        {section ss: sky130_fd_pr__special_nfet_01v8 has a GIDL parameter != 0 in 1 of 2 bins: sky130_fd_pr__special_nfet_01v8__model\.1 \([^)]*\): agidl = 1e-30$} \
    fet_cut            past   $fet {cut {.model nshort_model.40 nmos}} \
        {could not be read: libs\.tech/combined/continuous/models_fet\.spice: \.subckt sky130_fd_pr__nfet_01v8 has no \.ends} \
    diodes_missing     past   $dio missing \
        {could not be read: no file \S*diodes_missing\.models_diodes\.spice} \
    pfet_agidl_past    past   $fet {set_all phighvt_model.* agidl 0} \
        {section tt: sky130_fd_pr__pfet_01v8_hvt has agidl = 0 in every one of its 48 bins} \
    pfet_agidl_inside  inside $fet {set_all phighvt_model.* agidl 0 {phighvt_model.48}} {} \
    ps2dn_ns_past      past   $dio [list sub $ps2dn add ${ps2dn}_diode {+ ns = 1.0791}] \
        "section tt: $ps2dn: card ${ps2dn}_diode \\(\[^)\]*\\) gives ns = 1.0791" \
    ps2dn_ns_inside    inside $dio [list sub $ps2dn add ${ps2dn}_diode {* + ns = 1.0791}] {} \
    pw2dn_n_past       past   $dio [list sub $pw2dn set diodeint n 1.08] \
        "$pw2dn: card diodeint \\(\[^)\]*\\) gives n = 1.08, not the 1.0791" \
    pw2dn_n_inside     inside $dio [list sub $pw2dn set diodeint n 1.07910] {} \
    ps2nw_ns_past      past   $nw {add sky130_fd_pr__model__parasitic__diode_ps2nw {+ ns = 1.0791 ; Units: none}} \
        {sky130_fd_pr__model__parasitic__diode_ps2nw: card \S+ \([^)]*\) gives ns = 1.0791} \
    ps2nw_n_inside     inside $nw {set sky130_fd_pr__model__parasitic__diode_ps2nw n 1.0791e0} {} \
]
