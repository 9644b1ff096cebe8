# Pad diode rows, first drawing

## What was drawn

The first drawing of the rows used the finger widths of the earlier unit
sweep: four rows of sg13_hv_nmos with 38 fingers of 1 um (152 um) and two
rows of sg13_hv_pmos with 40 fingers of 2 um (160 um). The drains of each
axis were joined by a 0.74 um Metal1 bus over the axis, with a row of Via1
to a Metal2 bus of the same width.

## What failed

- The pad carried 52.4 fF to vss and 23.8 fF to vcc, 76.2 fF against about
  60 fF (`signoff extract signoff/pad_protection.toml pad_protection`).
- A 0.25 kV discharge reached 3.20 V at the pad in PD and 3.22 V in NS
  (`signoff sim signoff/pa_driver.toml hbm --corner tt`, extracted block),
  above the 3.0 V of the hv cards, so no level could be claimed.
- The hbm testbench took 137 s at tt with 20 ps steps over 96 ns of
  transients, because Magic extracts every finger as its own device.

## Fix

- The nmos fingers went to 2 um, which halves the devices for the same
  width, and the rows grew to 176 um (D_N) and 184 um (D_P). The network
  loss per fF barely moved.
- The Metal1 bus became one short Metal1 bridge and one Via1 for each facing
  pair of drain stripes, under a 0.5 um Metal2 bus. Together these took the
  pad to 62.9 fF with the larger rows (commit 69ad455).
- The testbench runs 6 ns windows for 0.25 to 1 kV and 12 ns for 2 kV, with
  reltol 1e-3, which gave the same peaks as reltol 1e-4 to 0.1 mV. It now
  takes about 20 s at tt.
