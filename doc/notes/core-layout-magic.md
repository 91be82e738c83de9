# Magic pitfalls met while scripting the core

These cost time and are handled in `layout/vco_core.tcl`.

- A cell file left in `build/` from an earlier run is read back when the script loads a cell of that name, and the new drawing lands on top of the old one. Worse, a `save` into the project root followed by a `load` left the generator's subcells with a zero timestamp, and `writeall` wrote them empty. The script now works in `build/` from the start, deletes the old cell files there first, and never saves a cell until the end.
- `box values` with bare numbers is in lambda, not in internal units, so everything came out twice as large. Every coordinate is now given with the `i` suffix on the 5 nm grid.
- `dict set p w 5 l 0.15` sets a nested key, not several keys; the parameters are merged with `dict merge`.
- Magic finishes a script with status 0 even when the script stops on an error. The whole drawing runs inside `catch`, and an error or a DRC count other than zero ends Magic with `exit 1`, so `make layout` fails.
- The generator's MIM stops at 30 um a side unless `wmax` and `lmax` are raised, which C1 and C2 (38 um) need.
