# vdba block figures

# Gm and k of the signed-off vdba block after extraction, from signoff run signoff/vdba.toml
# (the Results table of the vdba datasheet). illquad takes its default gm from here, and the
# rise of k from tt to its greatest corner as the spread that a design must survive.
namespace eval illquad::vdba_block {
    variable gm 258.4e-6
    variable k_tt 1.572
    variable k_greatest 1.601
    variable k_greatest_corner ss_cold
}

# rise of K over the corners, as a factor
proc illquad::vdba_block::k_rise {} {
    variable k_tt
    variable k_greatest
    return [expr {$k_greatest/$k_tt}]
}
