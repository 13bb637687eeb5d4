# tests/faults

Planted bugs: each a patch (for `patch -p1`) that a test or a signoff
[[fault]] applies to a copy of the project, whose first lines say it is a
deliberate test bug. Each comes with the part it guards.

| patch | guards | applied by | must fail |
|---|---|---|---|
| model_whole_half_period.patch | tool/model.tcl, VOD over t1..t2 (Eq. 5) | tests/model.test (check-model-fault) and signoff's [[fault]] model_whole_half_period | `make check-model`, which prints "MISS: vod_integral_vs_closed" |

The divider's fault (bottom unit missized, which must fail spec:vreg_high)
needs the LDO around it (signoff/pending, unbuilt:faults:divider_tap_missized).
