include = "signoff/brdyn.limits.toml"

[library]
layout = "cells/{cell}/{cell}.mag"
