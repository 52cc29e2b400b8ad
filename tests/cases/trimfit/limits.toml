# corners for the trim-fit cases, every one at the nominal cap setting
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_cold"
process = "ss"

[[corner]]
name = "ss_hot"
process = "ss"

[[corner]]
name = "ff_cold"
process = "ff"

[[corner]]
name = "ff_hot"
process = "ff"
