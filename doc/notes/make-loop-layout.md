# `make loop` on a fresh clone

On a fresh clone, `make loop` stopped within half a minute, and every row of the loop bench had no value:
"layout of dco_fine: there is no file build/gds/dco_fine.gds". The loop bench's sign-off reads the drawn fine
stage's layout for its extracted netlist, and only `make signoff` drew it first. The loop target now depends
on `layout`, as `signoff` and `test` depend on what they read.
