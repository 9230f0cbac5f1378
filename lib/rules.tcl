# 5 V values in um, where the kit has two
array set ::rule {
    difftap.14   0.29
    difftap.15a  0.30
    difftap.15b  0.37
    difftap.3    0.27
    poly.1a      0.15
    poly.2       0.21
    poly.4       0.075
    poly.7       0.25
    poly.8       0.13
    licon.1      0.17
    licon.2      0.17
    licon.5a     0.04
    licon.5c     0.06
    licon.7      0.12
    licon.8      0.05
    licon.8a     0.08
    licon.9      0.235
    licon.11     0.055
    li.1         0.17
    li.3         0.17
    li.5         0.08
    ct.1         0.17
    ct.2         0.19
    met1.1       0.14
    met1.2       0.14
    met1.3b      0.28
    met1.4       0.03
    met1.5       0.06
    via.1a       0.15
    via.4a       0.055
    via.5a       0.085
    met2.1       0.14
    met2.2       0.14
    met2.3b      0.28
    via2.1a      0.20
    via2.4       0.04
    met3.1       0.30
    met3.2       0.30
    met3.4       0.065
    difftap.17   0.33
    difftap.19   0.33
    poly.9       0.48
    licon.1c     2.00
    via3.1       0.20
    via3.4       0.06
    met4.1       0.30
    met4.2       0.30
    via4.1       0.80
    via4.4       0.19
    met5.1       1.60
    met5.2       1.60
    met5.3       0.31
    capm.1       1.00
    capm.2a      0.84
    capm.3       0.14
    capm.4       0.14
    capm.5       0.14
    lu.2        15.00
}

# Magic draws a via as its cut plus the lower metal's enclosure and places the
# cuts itself, so a drawn via is via.1a + 2 via.4a (or via2.1a + 2 via2.4) wide.
proc via1_size {} {
    return [expr {[rule via.1a] + 2 * [rule via.4a]}]
}

proc via2_size {} {
    return [expr {[rule via2.1a] + 2 * [rule via2.4]}]
}

proc via3_size {} {
    return [expr {[rule via3.1] + 2 * [rule via3.4]}]
}

proc via4_size {} {
    return [expr {[rule via4.1] + 2 * [rule via4.4]}]
}

proc rule {name} {
    if {![info exists ::rule($name)]} {
        error "no rule value named $name"
    }
    return [expr {round($::rule($name) * 1000)}]
}

proc grid {nm} {
    return [expr {5 * (($nm + 4) / 5)}]
}
