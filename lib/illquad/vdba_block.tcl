# vdba block figures

# Figures of the signed-off vdba block after extraction, from signoff run signoff/vdba.toml
# (the Results table of the vdba datasheet; R5 and the phase from its report), and its
# mismatch from make long at commit 0c191a5, whose block is the one signed off today.
namespace eval illquad::vdba_block {
    variable gm 258.4e-6
    variable k_tt 1.572
    variable k_greatest 1.601
    variable k_greatest_corner ss_cold

    # greatest k of the 300 mismatch samples at tt (make long)
    variable k_mismatch_greatest 1.611
    variable mismatch_samples 300

    # R5 is whole units of the block's resistor, res_high_po 1.41 um x 7.6 um
    variable r5_units 3
    variable r5_ohm 6084.67

    # lag of Gm at 1.59 MHz, its worst corner, and the block's own phase row
    variable phase_deg -0.633
    variable phase_corner ss_hot
    variable phase_frequency 1.59e6
    variable phase_row_deg -1.0
}

# rise of k from tt to its greatest corner, as a factor
proc illquad::vdba_block::corner_rise {} {
    variable k_tt
    variable k_greatest
    return [expr {$k_greatest/$k_tt}]
}

# rise of k of the greatest mismatch sample over tt, as a factor
proc illquad::vdba_block::mismatch_rise {} {
    variable k_tt
    variable k_mismatch_greatest
    return [expr {$k_mismatch_greatest/$k_tt}]
}

# rise of K that a design must survive: the corner rise times the mismatch rise
#
# The mismatch samples run at tt only, so the same relative spread is taken on
# top of the greatest corner.
proc illquad::vdba_block::k_rise {} {
    return [expr {[corner_rise]*[mismatch_rise]}]
}

# resistance of one unit at tt
proc illquad::vdba_block::unit_ohm {} {
    variable r5_units
    variable r5_ohm
    return [expr {$r5_ohm/$r5_units}]
}

# highest f0 at which the block's lag stays within its phase row
#
# The lag of Gm grows in proportion to frequency well below its poles.
proc illquad::vdba_block::f0_max {} {
    variable phase_deg
    variable phase_frequency
    variable phase_row_deg
    return [expr {$phase_frequency*$phase_row_deg/$phase_deg}]
}
