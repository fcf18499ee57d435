Layout: two PCell runs at once lost each other's files
======================================================

In a whole CI run the planted fault layout_gate_contact_missing of the drawn front end
failed to build, so the faults check of signoff/frontend.toml failed. Its `make layout`
stopped inside the kit's PCell library with a missing
`rfnmosHV_code.py`. The library preprocesses each of its modules into the temporary
folder under a fixed name, loads it and deletes it. Every planted fault with
`build = "make layout"` rebuilds the layout in its own copy of the project, and in this
run two of those builds overlapped, so one deleted the copy that the other was loading.
The earlier whole runs passed the same faults, so the overlap depends on timing.

layout/draw.py now gives every KLayout run a temporary folder of its own (TMPDIR). Two
`layout/draw.py` runs started together in two copies of the project both finished.
