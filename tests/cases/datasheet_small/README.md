A small made-up sign-off output for tests/test_datasheet.py (hand-written, no simulator ran): three
configurations (signoff/ospod.toml, signoff/pod_legs.toml, signoff/zq_replica.toml), their run folders under run/ as sign-off lays
them out (report.json, spec/table.md, spec/values.csv, spec/BENCH/CORNER/command.log and cells.spice),
signoff/pending and a short template. Every figure differs between corners, so a swapped column shows.
