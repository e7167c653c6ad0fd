* ============================================================================
* level.spice
* Two-level block for the stress-pair tests
* ============================================================================

.subckt block in rl vdd vss r=1k
xdrive in x vdd vss driver
xcell x rl rsl vss cell
rrsl rsl vss {r}
.ends block
