# Cascode collector-base junction under drive

The row `cb_reverse_bias` holds the least collector-base voltage of the CB
units at the strongest level of the compression testbench (-10 dBm in) at or
above 0 V. It is missed at the cold corners: -0.091 V at slow_cold and
-0.063 V at fast_cold, against +0.19 to +0.23 V at the other corners
(sign-off run of 2026-12-23 on a clean clone, schematic).

## Cause

After the match retune the driver has 14 to 18 dB of gain at the cold
corners, so -10 dBm in drives it 2 to 4 dB past compression there. The
cascode collector then dips below the cascode base. Moving the stack does not
help: a multiplier of 1.83 gave -0.041 V at fast_cold, and one of 5/3 gave
+0.10 V but put the CB's peak Vce at 2.00 V and the output CE at 0.48 V DC (compression testbench at fast_cold and
power testbench at fast_hot, scratch runs at earlier tuning steps of the
signal path).

## Fix

Not made yet. The fix is in the collector load: a lower load (about 20 to
25 ohm) reduces the swing at the same current. It is set with the load line
when the pad diodes are resized, and the row stays on the pending list until
then.
