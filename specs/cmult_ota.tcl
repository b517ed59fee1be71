# ============================================================================
# cmult_ota.tcl        specification of the capacitance-multiplier OTA
# ============================================================================

supply     1.8
cload      5p
iref       0.5u
gain       70
pm         55
ugf        100k
slew       0.5e6
idd        15u
area       10000
corners    {
    tt_27  tt_m40 tt_125
    ss_m40 ss_27  ss_125
    ff_m40 ff_27  ff_125
}
vref       0.9
itune      0.5u
itune_min  0.45u
itune_max  0.55u
