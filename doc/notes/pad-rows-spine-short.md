# Pad diode rows over the supply spine

With 46 pmos fingers of 2 um a row, the rows reached from the pad end back
to x = 40.8 um, over the supply spine at 38 to 43 um. The spine's Metal1
covered the first drain stripes, and LVS reported the ports pad and vcc
shorted.

Fix: the spines moved west to 32 to 37 um, which leaves 39.5 um for a row,
and the layout script now stops when a row reaches within 0.5 um of the
spine.
