#!/bin/sh
# ============================================================================
# make_cases.sh   writes the derived cases from the hand-written ones
# ============================================================================
set -e
cd "$(dirname "$0")"
sed 's/^conversion 2 .*/conversion 2 5.502e-07 0.65 6l8 0/' ramp_good.log > ramp_garbled.log
grep -v '^conversion 3' ramp_good.log > ramp_short.log
sed 's/^conversion 2 5.502e-07/conversion 2 3.502e-07/' ramp_good.log > ramp_stale.log
sed 's/^conversion 1 \(.*\) 0$/conversion 1 \1 2/' ramp_good.log > ramp_missing.log
sed 's/^supply_currents .*/supply_currents 1 -2.2e-04/' ramp_good.log > power_failed.log
grep -v supply_currents ramp_good.log > power_absent.log
sed 's/^\(onoise_total_n.xdrv.x2.nsg13_hv_pmos_idid = \).*/\13.2e-0x6/' noise_good.txt > noise_garbled.txt
sed 's/^\(onoise_total_n.xsw.xm_pass_n.nsg13_hv_nmos_idid = \).*/\1nan/' noise_good.txt > noise_nan.txt
sed 's/^\(onoise_total_n.xsw.xm_pass_n.nsg13_hv_nmos_idid = \).*/\1-1.600000e-06/' noise_good.txt > noise_negative.txt
grep -v '^onoise_total_n.xdrv.x1.nsg13_hv_nmos_idid' noise_good.txt > noise_short.txt
grep -v '^onoise_total = ' noise_good.txt > noise_untotalled.txt
sed 's/Number of violations = 0\./Number of violations = O./' flow_route_good.log > flow_route_garbled.log
grep -v 'DRT-0198' flow_route_good.log > flow_route_unfinished.log
grep -v 'DRT-0199' flow_route_good.log > flow_route_uncounted.log
sed -e 's/^worst slack max .*/worst slack max -0.1234/' -e 's/^worst slack min .*/worst slack min -0.0521/' flow_sta_good.rpt > flow_sta_negative.rpt
grep -v '^worst slack min' flow_sta_good.rpt > flow_sta_nohold.rpt
sed 's/^worst slack min .*/worst slack min 0.24.72/' flow_sta_good.rpt > flow_sta_garbled.rpt
sed 's/^worst slack max .*/worst slack max INF/' flow_sta_good.rpt > flow_sta_unconstrained.rpt
sed '2p' flow_sta_good.rpt > flow_sta_twice.rpt

# Model parameter variants of the ideal converter, each marked as written here
model_variant() {
    { echo "# Written by make_cases.sh from model_ideal.params"; sed "$2" model_ideal.params; } > "model_$1.params"
}
model_variant offset            's/^comparator_offset .*/comparator_offset  9.765625e-3   # V, 10 LSB/'
model_variant held              's/^held               0.0  0.0 .*/held               0.0  0.01/; s/^held               1.0  1.0/held               1.0  1.01/'
model_variant cap_slope         's/^cap_top            1.0  4.1984e-12/cap_top            1.0  5.03808e-12/'
model_variant tau               's/^tau .*/tau                1.0e-8/'
model_variant slew              's/^tau .*/tau                5.0e-9/; s/^slew .*/slew               1.0e7/'
model_variant sampled_noise     's/^sampled_noise .*/sampled_noise      1.953125e-3   # V rms, 2 LSB/'
model_variant comparator_noise  's/^comparator_noise .*/comparator_noise   1.953125e-3   # V rms, 2 LSB/'
model_variant reference_noise   's/^reference_noise .*/reference_noise    1.953125e-3   # V rms, 2 LSB/'
model_variant garbled           's/^tau .*/tau                1.0e-12x/'
model_variant unknown           's/^seed .*/seed               1\ngain               1.0/'
model_variant missing           '/^cap_bit            3 /d'
model_variant unordered         's/^cap_top            0.0 /cap_top            2.0 /'
sed 's/^ 1.0000000000e-09  5.6000000000e-01/ 1.0000000000e-09  5.6O00000000e-01/' blocks_waveform_good.dat > blocks_waveform_garbled.dat
sed 's/^\( 3.0000000000e-09  6.0000000000e-01  5.5000000000e-01\).*/\1/' blocks_waveform_good.dat > blocks_waveform_short.dat
sed '1d' blocks_waveform_good.dat > blocks_waveform_headless.dat
sed 's/^ 3.0000000000e-09/ 0.5000000000e-09/' blocks_waveform_good.dat > blocks_waveform_backwards.dat
