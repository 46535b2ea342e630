# A limits file of a kit that the characteriser does not serve
kind = "cells"
kit = "nokit"

[[corner]]
name = "typ_1p20V_3p30V_25C"
process = "tt"
vdd = 1.2
temp = 25
params = {vddio = 3.3}
