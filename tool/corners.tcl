# ------------------------------------------------------------------------
# corners.tcl
# Process, supply and temperature of each corner
# ------------------------------------------------------------------------

namespace eval rgc {
    # The first five are the sign-off corners; sf and fs serve the study
    variable corner_table {
        tt      {process tt  vdd 1.20  temp 27}
        ss_hot  {process ss  vdd 1.08  temp 125}
        ff_cold {process ff  vdd 1.32  temp -40}
        ss_cold {process ss  vdd 1.08  temp -40}
        ff_hot  {process ff  vdd 1.08  temp 125}
        sf      {process sf  vdd 1.20  temp 27}
        fs      {process fs  vdd 1.20  temp 27}
    }
    variable signoff_corners {tt ss_hot ff_cold ss_cold ff_hot}
    variable study_corners   {sf fs}
}

proc rgc::corner {name} {
    variable corner_table
    if {![dict exists $corner_table $name]} {
        fail "unknown corner '$name' (known: [join [dict keys $corner_table] {, }])"
    }
    return [dict get $corner_table $name]
}

proc rgc::corner_lib {name} {
    return mos_[dict get [corner $name] process]
}
