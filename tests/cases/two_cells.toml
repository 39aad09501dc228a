include = "signoff/brdyn.limits.toml"
name = "brdyn"

[library]
cells = ["br_hsinv_1", "br_dand2_f1"]
layout = "cells/{cell}/{cell}.mag"

[[cell]]
precharge = "!CLK"
name = "br_dand2_f1"

[[cell]]
name = "br_hsinv_1"
levels = {A = [0.0, 1.2]}

[[rebuilt]]
committed = "lef/*.lef"
built = "build/lef/*.lef"
