# ============================================================================
# miller_ota.tcl       Magic script of miller_ota, generated
# ============================================================================
# Written by adasize from the sizes for specs/miller_ota.tcl.
# Do not edit: write it again with ::adasize::layout::write.

if {![info exists ::layout_lib]} {
    set ::layout_lib [file join [file dirname [file normalize [info script]]] lib]
}
foreach part {geometry devices groups route} {
    source [file join $::layout_lib $part.tcl]
}

layout::begin miller_ota {vss vdd ibias vinp vinn tail n1 x vout}
layout::floorplan 35.88 {bias column pair column load top}

# ----------------------------------------------------------------------------
# Transistors (w per finger and l in um)
# ----------------------------------------------------------------------------

layout::mos M8  sky130_fd_pr__nfet_01v8     0.45       2   1   1 {d ibias g ibias s vss}
layout::mos M7  sky130_fd_pr__nfet_01v8     0.45       2   1   3 {d tail g ibias s vss}
layout::mos M6  sky130_fd_pr__nfet_01v8     0.45       2   1  15 {d vout g ibias s vss}
layout::mos M1  sky130_fd_pr__nfet_01v8    0.525       4   1   4 {d n1 g vinn s tail}
layout::mos M2  sky130_fd_pr__nfet_01v8    0.525       4   1   4 {d x g vinp s tail}
layout::mos M3  sky130_fd_pr__pfet_01v8     0.73       2   1   3 {d n1 g n1 s vdd}
layout::mos M4  sky130_fd_pr__pfet_01v8     0.73       2   1   3 {d x g n1 s vdd}
layout::mos M5  sky130_fd_pr__pfet_01v8     0.73       2   2  15 {d vout g x s vdd}

# ----------------------------------------------------------------------------
# Column groups from the bottom, rows from the bottom
# ----------------------------------------------------------------------------

layout::group bias ptap vss {
    {dummy M6 M6 M6 M6 M6 M6 M6 M6 M7 M7 dummy}
    {dummy M8 M7 M6 M6 M6 M6 M6 M6 M6 dummy}
}

layout::group pair ptap vss {
    {dummy M2 M1 M1 M2 dummy}
    {dummy M1 M2 M2 M1 dummy}
}

# ----------------------------------------------------------------------------
# Channel and compensation
# ----------------------------------------------------------------------------

layout::channel {vdd vss ibias vinp vinn tail n1 x vout}
layout::compensation \
    {model sky130_fd_pr__res_xhigh_po_0p35 l 4.54} \
    {model sky130_fd_pr__cap_mim_m3_1 w 27.235 l 27.235} \
    x nc

# ----------------------------------------------------------------------------
# Top group across the cell
# ----------------------------------------------------------------------------

layout::group load ntap vdd {
    {dummy M3 M4 M3 M4 M3 M4 dummy}
    {dummy M5 M5 M5 M5 M5 M5 M5 M5 dummy}
    {dummy M5 M5 M5 M5 M5 M5 M5 dummy}
} top

# ----------------------------------------------------------------------------
# Wells, rings, wiring and ports
# ----------------------------------------------------------------------------

layout::wells
layout::guard bias
layout::guard pair
layout::guard load
layout::draw_buses
layout::draw_trunks
layout::ports {
    {vinp  input  signal}
    {vinn  input  signal}
    {vout  output signal}
    {ibias input  signal}
    {vdd   inout  power}
    {vss   inout  ground}
}
layout::check_units
