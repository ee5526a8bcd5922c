# tie.tcl -- damage cases of the tie and decap benches (char/functest.tcl);
# the checks named are <cell>.sim_tt_025C_1v80.
# Tie cells: the output, loaded by a resistor to the opposite rail that draws
# iload with the output at its rail, must sit within tielim = 0.1 V of its
# rail.  A case moves the measured level with a heavier load: iload set to the
# value (found by running the bench on this run's PEX netlist) that puts the
# output 0.110 V / 0.090 V from its rail.
# Decaps: C(VPWR-VGND) from an AC run at 1 MHz must reach cmin = 50 % of the
# drawn gate-oxide estimate.  A case moves the measured C alone (not the
# estimate, which comes from the extracted W x L, nor the limit): a series
# capacitor between the VPWR source and the cell, with 1 GOhm across it so the
# cell keeps its DC bias (VPWR at 1.80 V; at 1 MHz the resistor is 70x the
# capacitor's reactance), as a decap reached through a series element would
# be.  C = Cs Cd / (Cs + Cd), Cd = 21.16 fF at tt: Cs 11.62 fF gives 49.0 %,
# 12.37 fF gives 51.0 %.
foreach {g cell} {tie_hi oxb__tiehi_1 tie_lo oxb__tielo_1 decap4 oxb__decap_4} {
    damage::group $g [list what "$cell: its tt function bench edited in the copy's char/functest.tcl; PEX and ngspice in the copy" \
                         prebuild [list build/ext/$cell/pex.spice]]
}
set tt tt_025C_1v80
# HI: the heavier load on the whole bench, the operating point and both
# power-up runs alike (all three sit 0.090 / 0.110 V from VPWR).
# LO: the heavier load on the operating point only; the power-up runs keep
# the bench's 1 uA.  Under a load above about 35 uA the 1 ns power-up run
# fails first: LO, pulled up with VPWR through the load, has only the hvt
# pfet's leakage to start the feedback that turns the nfet on, and is still
# high when the bench reads it 2 ns after the ramp (it settles within 1 us:
# slow, not latched).  Past 35 uA the level gate can then not be shown alone.
set lo_oponly {
    damage::replace char/functest.tcl "        # power-up: a feedback tie" "        foreach o \$outs { append d \"alter R_\$o = \[expr {\$vdd/1e-6}\]\\n\" }\n        # power-up: a feedback tie"
    damage::replace char/functest.tcl "1 ns power-up ramp, same load" "1 ns power-up ramp, 1 uA load"
    damage::replace char/functest.tcl "10 us power-up ramp, same load" "10 us power-up ramp, 1 uA load"
}
# {group cell output inside-iload past-iload extra-edit where}
foreach {g cell o in past extra where} [list \
        tie_hi oxb__tiehi_1 HI 18.6e-6 22.8e-6 {} "the whole bench" \
        tie_lo oxb__tielo_1 LO 49.4e-6 60.4e-6 $lo_oponly "the operating point (the power-up runs keep 1 uA)"] {
    set common [list group $g gate "tie level" kind "$o output level under load" limit "within 0.1 V of its rail" \
                    measure [list build/sim/$cell/func_$tt.txt "^$o = \\S+ V with a \\S+ uA load: (\\S+) V from its rail"]]
    damage::pair tie_[string tolower $o]_level $common [list \
        value "0.090 V from its rail: iload raised from 1e-6 to $in A on $where" \
        edit "[list damage::replace char/functest.tcl "set iload 1e-6 " "set iload $in "]\n$extra" \
        expect [list $cell.sim_$tt {}] \
        near {0.090 0.003}] [list \
        value "0.110 V from its rail: iload raised from 1e-6 to $past A on $where" \
        edit "[list damage::replace char/functest.tcl "set iload 1e-6 " "set iload $past "]\n$extra" \
        expect [list $cell.sim_$tt "$o 0\\.1\[01\]\\d V from its rail with a \[\\d.\]+ uA load \\(limit 0\\.1 V\\)"] \
        near {0.110 0.003}]
}
# the decap bench's supply line, and the same with a series capacitor
set vline {"VPWR VPWR 0 DC $vdd AC 1"}
set vseries {"VPWR VPWR_S 0 DC $vdd AC 1\nC_SER VPWR_S VPWR %s\nR_SER VPWR_S VPWR 1G"}
damage::pair decap_ratio {
    group decap4 gate "decap capacitance" kind "measured C against the oxide estimate" limit "at least 50 % of it"
    measure {build/sim/oxb__decap_4/func_tt_025C_1v80.txt {; ([\d.]+)% of it}}
} [list \
    value "51.0 %: 12.37 fF in series with the cell (21.16 fF)" \
    edit [list damage::replace char/functest.tcl $vline [format $vseries 12.37f]] \
    expect [list oxb__decap_4.sim_$tt {}] \
    near {51.0 0.2}] [list \
    value "49.0 %: 11.62 fF in series with the cell" \
    edit [list damage::replace char/functest.tcl $vline [format $vseries 11.62f]] \
    expect [list oxb__decap_4.sim_$tt {decap C 49\.\d% of the oxide estimate \(limit 50\.0%\)}] \
    near {49.0 0.2}]

# Cells with no device: the four supplies at distinct voltages (VPWR 1.80,
# VGND 0, VNB -0.3, VPB 2.1 V at tt) must each draw under 1 nA
# (nodevice.current, SPEC.md 5.4).  A case adds a resistive path from the
# nwell (VPB) to the pwell (VNB), 2.4 V across, to the copy's PEX netlist of
# oxb__fill_1: 2.3 GOhm draws 1.043 nA, 2.5 GOhm 0.960 nA.
damage::group nodevice_fill {
    what "oxb__fill_1: its PEX netlist edited in the copy; its nodevice bench"
    prebuild {build/ext/oxb__fill_1/pex.spice}
}
damage::pair nodevice_current {group nodevice_fill gate "no-device cells draw no supply current"
    kind "a leak between the nwell and the pwell" limit "each supply under 1 nA (nodevice.current)"
    measure {build/sim/oxb__fill_1/func_tt_025C_1v80.txt {^I\(vpb\) = (\S+) A}}
} {
    value "2.5 GOhm from VPB to VNB: 0.960 nA"
    edit {damage::replace build/ext/oxb__fill_1/pex.spice "\n.ends" "\nRfault VPB VNB 2.5G\n.ends"}
    near {-0.96e-9 0.005e-9}
    expect {oxb__fill_1.sim_tt_025C_1v80 {}}
} {
    value "2.3 GOhm from VPB to VNB: 1.043 nA"
    edit {damage::replace build/ext/oxb__fill_1/pex.spice "\n.ends" "\nRfault VPB VNB 2.3G\n.ends"}
    near {-1.043e-9 0.005e-9}
    expect {oxb__fill_1.sim_tt_025C_1v80 {FAIL: 2 faults: I\(vnb\) = \S+ A \(limit 1e-09 A\); I\(vpb\) = \S+ A \(limit 1e-09 A\)}}
}
