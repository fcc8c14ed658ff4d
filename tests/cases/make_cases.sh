#!/bin/sh
# ============================================================================
# make_cases.sh   writes the faulty cases from the hand-written good ones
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
sed 's/^ 1.0000000000e-09  5.6000000000e-01/ 1.0000000000e-09  5.6O00000000e-01/' blocks_waveform_good.dat > blocks_waveform_garbled.dat
sed 's/^\( 3.0000000000e-09  6.0000000000e-01  5.5000000000e-01\).*/\1/' blocks_waveform_good.dat > blocks_waveform_short.dat
sed '1d' blocks_waveform_good.dat > blocks_waveform_headless.dat
sed 's/^ 3.0000000000e-09/ 0.5000000000e-09/' blocks_waveform_good.dat > blocks_waveform_backwards.dat
