# Two-tone floor of the model records

The first cut of `make model-ip3` stepped the two-tone transient at 1/64 of
the period of the highest third-order product, as the single-tone records do.
On the hand-set card at tt the products then rose only 10 dB between the two
lowest levels (-110.3 and -100.2 dBm at -44.1 and -39.1 dBm a tone), so the
fitted slopes were 2.65 and the slope check failed. The products of the two
upper levels were about 1.7 dB above the 3:1 line through the levels that
held it.

The cause is the integration error of the transient, which puts a floor near
-82 dBc under the products. At the lowest level we tried three decks:

| deck | lowest level's lower product | time |
|---|---|---|
| 1/64 period with `.options interp` | -111.0 dBm | 1.5 s |
| 1/64 period, Gear, reltol 1e-7 | -114.1 dBm | 4.9 s |
| 1/256 period | -115.7 dBm | 3.7 s |

The 3:1 line through the upper levels gives -115.8 dBm there. The target now
steps the two tones at 1/256 period, and the slopes are 2.994 on both sides.
The four levels take about 20 s.

Runs of 2026-12-23 in the working tree before commit 9bf657c, the model on
the hand-set card `tests/cases/model_card_typical.sp`, tt.
