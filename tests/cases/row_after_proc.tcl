# Row numbers followed by a proc and a second block that sets pin_clear again with a unit left on it
namespace eval ::row {
    variable height      3.78
    variable site        0.48
    variable rail_vss    {-0.22 0.22}
    variable rail_vdd    {3.56 4.00}
    variable tie_vss     {-0.15 0.15}
    variable tie_vdd     {3.63 3.93}
    variable tie_contact 0.16
    variable tie_pitch   0.48
    variable tie_first   0.16
    variable nwell       {1.75 4.17}
    variable nwell_over  0.24
    variable psd_pmos    {1.76 3.60}
    variable psd_tie     {-0.18 0.18}
    variable psd_over    0.07
    variable pin_pitch   0.24
    variable pin_clear   0.18
}

proc ::row::sites {width} {
    return [expr {round($width / $::row::site)}]
}

namespace eval ::row {
    variable pin_clear   0.18um
}
