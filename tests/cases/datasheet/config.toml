name = "case"
include = "tests/cases/datasheet/limits.toml"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[spec]]
name = "own_row"
figure = "other.count"
max = 0
corners = ["tt"]
reason = "runs once"
