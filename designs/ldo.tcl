# Supply-noise-cancelling regulator

# Targets
target vdd 1.2 V
target vout 1.0 V
target vref 0.6 V
target ibias 2e-6 A
target iload_max 10e-3 A
target cload 1e-6 F
target esr_low 0.01 Ohm
target esr_high 0.1 Ohm
target iq_max 60e-6 A

# Pass device, fixed
choice mp_length 0.2 um
choice finger_width 10 um
choice finger_max 300
choice mp_fingers 300
choice m8_fingers 6
target mp_gm_gds_min 5
choice vg_headroom 0.15 V

# Mirror units, drawn as mirror_pair_p and mirror_pair_n
choice unit_width 2 um
choice unit_length 2 um

# Bias currents in mirror units
choice bias_units 2
choice tail_units 8
choice bleed1_units 4
choice reference_units 2
choice bleed2_units 4

# Amplifier devices
choice pair_units 8
choice m5_length 0.5 um
choice m6_width 0.75 um
choice m6_length 1 um
choice k 20
choice m7_leak_margin 2

# Bias-loss clamp
choice clamp_pullup_units 2
choice clamp_stack 2
choice clamp_width 0.15 um
choice clamp_length 10 um
choice switch_length 0.5 um
target clamp_iq_max 2e-6 A

# Divider and zero capacitor, in rppd_unit and cmim_unit cells
choice r1_units 4
choice r2_units 6
choice cz_units 8
