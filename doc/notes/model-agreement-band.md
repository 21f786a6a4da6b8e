# Model agreement at ss on the windowed DTC

With the windowed reference loop, the clean-clone runs of 7b37827 and 275c156 read the 1 ns
step's settling to 100 ps at ss_1v71_n40 as 0.32 µs on transistors and 0.12 µs in the model, a
model error of 62.5% against 20%. tt_1v80_27 and ff_1v89_105 agree within 4.5% (loop bench,
extracted DTC).

## Cause
The model's undershoot peaks at 99.7 ps, just inside the 100 ps band that defines settling, and
the transistors' at 102.1 ps, just outside it. A 2.4 ps difference therefore moves the settling
time by 0.2 µs. Before the windowed loop (`signoff sim` at dbc5074) the two peaked at 102.7 and
104.3 ps and agreed within 5.9%.

## Fix
Not built. Settling is to be read to 2% of the step about each run's own settled value, with the
undershoot's peak printed beside it. The row stands in `signoff/pending` until then.
