# golref crossed corners
# The project's configuration with the crossings that the specification's ranges allow added as
# corners. It is run by hand, one bench at a time (make crossed), and is not a sign-off.
include = "signoff/golref.toml"
name = "golref_crossed"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.08}

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.32
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {dvdd = 1.32}

[[corner]]
name = "fast_hot_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {dvdd = 1.08}

[[corner]]
name = "slow_cold_high"
process = "ss"
vdd = 1.32
temp = -40
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.32}

[[corner]]
name = "slow_passives_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {dvdd = 1.08}

[[corner]]
name = "fast_passives_wcs"
process = "ff"
vdd = 1.32
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {dvdd = 1.32}
