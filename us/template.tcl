# The hs333 template: every figure of the row architecture lives here, in
# microns, and nowhere else.  Painter, view writers and checks read them
# through us::T.  Rule names quoted are those of the kit's Magic deck
# ($PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech).

namespace eval us {
    variable templates
    # The only template so far.  Values are microns on Magic's 5 nm grid.
    dict set templates hs333 {
        name        hs333
        lib         us_hs333
        site        us_hs333_site
        site_w      0.48
        row_h       3.33
        rail_w      0.48
        li_rail_w   0.17
        li_pitch_x  0.48
        li_off_x    0.24
        m1_pitch    0.37
        m1_off      0.185
        tracks      {li1 {0.24 0.48 0.185 0.37} met1 {0.185 0.37 0.185 0.37}
                     met2 {0.24 0.48 0.24 0.48} met3 {0.37 0.74 0.37 0.74}
                     met4 {0.48 0.96 0.48 0.96} met5 {1.85 3.33 1.85 3.33}}
        nwell_y0    1.58
        pwell_h     0.245
        nwell_ext_x 0.19
        nwell_ext_y 0.24
        diff_edge   0.135
        diff_sp     0.27
        n_top       1.14
        p_bot       1.80
        n_wmax      0.74
        p_wmax      1.12
        lmin        0.15
        cont        0.17
        cont_sp     0.17
        cont_gate   0.06
        diff_enc    0.04
        diff_enc_end 0.06
        tap_enc     0.12
        poly_enc    0.05
        poly_enc_end 0.08
        poly_endcap 0.13
        poly_sp     0.21
        poly_diff   0.075
        impl_enc    0.125
        npc_enc     0.1
        li_w        0.17
        li_sp       0.17
        li_enc_end  0.08
        mcon        0.17
        ntap_y      {2.605 3.015}
        ptap_y      {0.315 0.725}
        gate_pad_y  {1.25 1.58}
        tap_max_um  15.0
        tap_pitch   29.76
        tap_rule    {LU.2 LU.3}
        strap_w     0.48
        macro       {
            margin_sites  1
            channel_sites 8
            root_drive    4
            col_drive     4
            tree_step     0.96
            slot0         0.34
            track_pitch   0.66
            pin_len       0.56
            pin_step      2
        }
    }
    variable T {}
}

# us::template name -- select the template every later command uses.
proc us::template {{name hs333}} {
    variable templates
    variable T
    if {![dict exists $templates $name]} {
        error "us::template: unknown template '$name' (known: [join [dict keys $templates] {, }])"
    }
    set T [dict get $templates $name]
    return $name
}

# us::T key -- one figure of the current template.
proc us::T {key} {
    variable T
    if {$T eq ""} { error "us: no template selected; call us::template hs333 first" }
    return [dict get $T $key]
}
