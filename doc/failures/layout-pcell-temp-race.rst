Layout: two PCell runs at once lost each other's files
======================================================

In a whole CI run the planted fault layout_gate_contact_missing of the drawn front end
failed to build, so the faults check of signoff/frontend.toml failed. Its `make layout`
stopped inside the kit's PCell library with a missing
`rfnmosHV_code.py`. The library preprocesses each of its modules into the temporary
folder under a fixed name, loads it and deletes it. The faults of the front end and the
model's planted timer fault each rebuild the layout in their own copy of the project,
and two of those builds ran at the same moment, so one run deleted the copy that the
other was loading. It had not shown before, since only the two front-end faults rebuilt
the layout and they did not happen to start together.

layout/draw.py now gives every KLayout run a temporary folder of its own (TMPDIR). Two
`layout/draw.py` runs started together in two copies of the project both finished.
