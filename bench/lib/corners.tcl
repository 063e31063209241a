# Extra corners for runs outside sign-off

# Crossings of the specification's ranges, for make crossings. Each holds the
# same keys as a corner of the limits file. The slow and fast crossings keep
# the passives of their own process corner; the rc crossings set the resistor
# and capacitor spread against the transistors.
set spice::extra_corners {
    ss_cold {
        process ss vdd 0.665 temp -40
        params {res_factor 1.15 cap_factor 1.10 wire_ff 0.15 vt_sigma_mv 25}
    }
    ff_hot {
        process ff vdd 0.665 temp 125
        params {res_factor 0.85 cap_factor 0.90 wire_ff 0.15 vt_sigma_mv 25}
    }
    ss_rc_low {
        process ss vdd 0.665 temp 125
        params {res_factor 0.85 cap_factor 0.90 wire_ff 0.15 vt_sigma_mv 25}
    }
    ff_rc_high {
        process ff vdd 0.735 temp -40
        params {res_factor 1.15 cap_factor 1.10 wire_ff 0.15 vt_sigma_mv 25}
    }
}
