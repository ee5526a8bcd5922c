# bias_report.tcl -- damage cases of the check bias_report (SPEC.md 8.5): the
# committed reports/bias.md must be the report the current sources give; its
# first line holds the hash of every source it was made from.
damage::group bias_report {
    what "reports/bias.md and one of its sources edited in a copy; the check hashes text only"
}
damage::pair bias_report_source {
    group bias_report gate "reports/bias.md is current" kind "a source of the sweep changed" limit "sources equal to those the report was made from"
} {
    value "the sources as committed"
    edit {damage::replace bias/report.tcl "# report.tcl -- reports/bias.md:" "# report.tcl -- reports/bias.md:"}
    expect {bias_report {}}
} {
    value "one comment line added to bias/wells.tcl"
    edit {damage::replace bias/wells.tcl "namespace eval oxb::wells \{" "# (edited)\nnamespace eval oxb::wells \{"}
    expect {bias_report {reports/bias\.md is stale: its sources changed}}
}
damage::case bias_report_no_hash {
    group bias_report side past gate "reports/bias.md is current" kind "a report with no sources hash" limit "the report names its sources"
    value "the hash line removed from reports/bias.md"
    edit {damage::replace reports/bias.md "<!-- sources sha256 " "<!-- no sources "}
    expect {bias_report {names no sources hash}}
}
