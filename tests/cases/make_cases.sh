#!/bin/sh
# ============================================================================
# make_cases.sh   writes the faulty logs from the hand-written ramp_good.log
# ============================================================================
set -e
cd "$(dirname "$0")"
sed 's/^conversion 2 .*/conversion 2 5.502e-07 0.65 6l8 0/' ramp_good.log > ramp_garbled.log
grep -v '^conversion 3' ramp_good.log > ramp_short.log
sed 's/^conversion 2 5.502e-07/conversion 2 3.502e-07/' ramp_good.log > ramp_stale.log
sed 's/^conversion 1 \(.*\) 0$/conversion 1 \1 2/' ramp_good.log > ramp_missing.log
sed 's/^supply_currents .*/supply_currents 1 -2.2e-04/' ramp_good.log > power_failed.log
grep -v supply_currents ramp_good.log > power_absent.log
