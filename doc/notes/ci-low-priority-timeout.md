# Fine bench timed out at low priority in CI

The first whole CI run with the drawn fine stage (`bash .ci/run` on a fresh clone of the commit that put
the benches on the extracted stage, stopped at 60 min 51 s) failed the fine stage's own sign-off: the fine
bench at every corner "had not finished after 30 minutes". `make signoff` runs that sign-off at nice 10
beside the loop's, and while the six lock and relock runs held the cores, the three fine decks got a small
share of the two cores left, so each took over 30 minutes of wall time for about 11 minutes of CPU.

The bench is bounded by its 256 codes, so its time-out only guards against a hung run. It is now 90 minutes,
as is the model bench's, which runs at the same low priority. The fine decks also moved from a 15 to a 20 ps
step limit (note "Fine stage bench (fine)"), and the model bench took its fine steps from the same deck
instead of rounds of open-ring runs (note "DCO bench fine sweep"). The next whole run took 48 min 18 s.
