# rotator benches: a raw file named from a loop variable voided the run

- Seen: a development variant of bench/rows/rotator.sp (a denser sweep across two octant boundaries at the
  fast corner, run by hand under signoff sim) ended after its first transient with "Error: &bnd.raw: no such
  variable." from `write stress_$&bnd.raw ...`; no raw file was written and the run was void. The supply
  bench's first draft had the same form (`write supply_$s.raw`) and would have failed alike; a three-line
  ngspice deck showed it ("Error: s.raw: no such variable.") before the bench was first run.
- Cause: ngspice's control language takes everything after `$` up to the next blank or bracket as the
  variable's name, so `$s.raw` asks for a variable called `s.raw`.
- Fix: braces around the name, `supply_{$s}.raw` (bench/rows/supply.sp); in the variant, the loop's string
  variable in braces. A deck that writes files from a loop is first tried with a short transient.
