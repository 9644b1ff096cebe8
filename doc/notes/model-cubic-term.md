# No third-order term in the fitted model

The first fitted cards gave each stage a Rapp knee of sharpness 1.4 to 2.2.
A Rapp law sharper than 1 has no cubic term, so in a two-tone test its
third-order products rise by 2p + 1 dB per dB (4 to 5.4) and the model gave
no intercept. `make model-ip3` failed its 3:1 slope check on every such card.

## Cause

The stages' compression curves have two regions. Below about -1 dB the gain
falls as the square of the drive (at tt the driver's falls 0.082, 0.192 and
0.437 dB at 7.1, 10.1 and 14.3 mA of drive, ratios of 2.3 for each factor 1.42),
which is a cubic term. Past it the gain turns sharply. A single Rapp law fits
one region at the cost of the other. With the sharpness held at 1 the fit
misses by 0.27 dB rms on the driver and 0.21 dB on the output stage, and
puts the 1 dB point in the wrong place.

## Fix

The forward current goes through a soft law of sharpness 1 and then the
knee, and the fit finds the soft saturation current with the knee. The fit
misses by at most 0.068 dB rms at every corner, and the two-tone products
rise 2.99 to 3.05 dB per dB (`make model-card model-records CORNER=C` on the
tree of commit 1754848).
