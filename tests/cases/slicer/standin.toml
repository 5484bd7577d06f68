include = "signoff/acaphi.limits.toml"
name = "slicer-standin-$variant"

[vars]
variant = "slow_low"

[[cell]]
name = "slicer"
schematic = "tests/cases/slicer/standin_$variant.sp"

[[bench]]
name = "slicer"
deck = "benches/slicer/resolve.sp"
