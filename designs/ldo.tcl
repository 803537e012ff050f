# Supply-noise-cancelling regulator

# Supply, output and load
target vdd 1.2 V
target vout 1.0 V
target vref 0.6 V
target ibias 2e-6 A
target iload_max 10e-3 A
target cload 1e-6 F
target esr_low 0.01 Ohm
target esr_high 0.1 Ohm

# Budgets, each held at every corner set, load and ESR that it names
target iq_max 60e-6 A
target pm_min 50 deg
target pm_mismatch_min 45 deg
target gm_min 10 dB
target rejection_min 43 dB
target rejection_aim 49 dB
target psr_1m_min 42 dB
target psr_2m_min 51 dB
target psr_10m_min 40 dB
target offset_max 1.7e-3 V
target area_max 40000 um2
target clamp_iq_max 2e-6 A
target mp_gm_gds_min 5

# Drawn leaf geometries
choice finger_width 10 um
choice mp_length 0.2 um
choice unit_width 2 um
choice unit_length 2 um
choice m5_length 0.5 um
choice m6_width 0.75 um
choice m6_length 1 um
choice clamp_width 0.15 um
choice clamp_length 10 um
choice switch_length 0.5 um

# Spread of the phase margin held under mismatch, in sigmas
choice pm_sigmas 3

# Pass device and mirror ratio, one step past the finger limit
choice finger_max 300
range mp_fingers 180 330 30
range m8_fingers 2 12 2
choice vg_headroom 0.15 V

# Amplifier
range k 10 70 5
range pair_units 8 40 2
range tail_units 4 20 2
choice m7_leak_margin 2

# Bias in mirror units
choice bias_units 2
choice reference_units 2
range bleed1_units 2 16 2
range bleed2_units 2 12 2
range minload_units 0 24 2

# Bias-loss clamp
choice clamp_pullup_units 2
choice clamp_stack 2

# Divider, R1 of two and R2 of three units per step, and zero capacitor
range divider_scale 1 5 1
range cz_units 2 30 2
