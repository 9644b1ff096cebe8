# Output stage redraw, first DRC run

The first run of the single-row drawing failed three rules of the kit's
KLayout deck (`signoff run signoff/output_stage.toml`):

- M5.f (6 places) and TM1.b (12 places): the bypass plates stood 0.4 um from
  the riser of the CB base band, which holds for narrow Metal5 but not for a
  wide line beside a long parallel run (0.6 um), and left the top plate's
  TopMetal1 1.33 um from the riser's (1.64 um). The plates now stand 1.7 um
  from the riser.
- M2.b (1 place): a Metal2 plane tile overlapped the ring's via fences at one
  end and left a notch between two fences. The ring's plane column is now
  one Metal1 and Metal2 strip along its whole length, with the fences on it.

A plane tile that reached no other tile floated in the extraction
(`net_57_53_41_m1`, 14 fF to vss), so only tiles that reach the ring or the
trap's drop through other tiles are drawn.
