# Rapp fit off by 40 dB

The first model testbench run at tt fitted both stages' Rapp laws with a
saturation current near 80 to 100 mA and the knee sharpness at its bound of
20, and the fits missed their compression curves by 38 to 40 dB rms. The
curves themselves were sound (the driver 1 dB down at about 27 mA of forward
drive, the output stage at about 45 mA).

## Cause

The describing function returned the fundamental of the Rapp law's output,
not that fundamental over the input amplitude, so the fit compared a current
with a gain.

## Fix

`describing_gain` in `model/fit.py` divides by the amplitude. The fits now
miss their curves by 0.02 to 0.1 dB rms. `tests/test_model_fit.py` checks the
function at small drive (gain 1) and against a hard limiter (4/pi of the
limit), and the testbench fails when a fit misses its curve by more than
0.5 dB rms.
