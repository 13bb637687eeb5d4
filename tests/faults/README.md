# tests/faults

Planted bugs: each a patch (for `patch -p1`) that a test or a signoff
[[fault]] applies to a copy of the project, whose first lines say it is a
deliberate test bug. Each comes with the part it guards; none is here yet,
since the divider's fault (bottom unit missized, which must fail
spec:vreg_high) needs the LDO around it (signoff/pending,
unbuilt:faults:divider_tap_missized).
