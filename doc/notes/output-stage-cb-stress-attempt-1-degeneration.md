# Output stage emitter degeneration

With the CE emitter sheet landing on the pad-ground edge along the whole
array (TopMetal2 13.8 um long and 129.5 um wide, taken as two strips,
`l_strap_emit` 0.97 pH), the whole driver had far more gain than the
schematic was tuned for. The extracted block in the driver
(`signoff sim signoff/pa_driver.toml sparam --samples 0`) gave S21 24.65 dB
at fast_cold and 15.75 dB at slow_hot, against 17.61 dB and 12.94 dB on the
schematic with its 6.7 pH of estimated return. At the compression bench's
strongest drive of -10 dBm (`signoff sim signoff/pa_driver.toml compression
--corner fast_cold --samples 0`, extracted) the CB's peak Vce reached
2.59 V against 2.0 V and its least collector-base voltage -0.50 V, and at
slow_cold -0.20 V.

Cause: the schematic's CE return (1.7 pH emitter strap and 5 pH stage return,
both estimates) was part of the tuning, and the drawing had taken it out.

Fix: the emitter sheet now covers the CE row only (7.2 um high) and lands on
the edge through a TopMetal2 neck 14 um wide and 8.5 um long from its middle.
Each half of the sheet is taken at half its length, and the strap reads
8.93 pH. Scratch runs with `l_strap_emit` set by hand at fast_cold and
slow_hot gave S21 20.45 and 13.80 dB at 6 pH, 17.59 and 12.41 dB at 10 pH,
15.35 and 11.19 dB at 14 pH.
