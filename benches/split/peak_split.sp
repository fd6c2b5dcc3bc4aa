* peak_split: the peak bench with its 50 ohm load split as 25 ohm from each output to ground

* The fixture's differential rload is opened to 1e15 ohm before the peak deck's own transient,
* so the rest of that deck runs unchanged. This .control block must stay ahead of the include.
.control
alter rload 1e15
.endc

rsplitp outp 0 25
rsplitn outn 0 25

.include $ROOT/benches/peak.sp
.end
