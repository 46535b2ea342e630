# a margin row without its corners, which the study must refuse
[[spec]]
name = "spi_margin_lh"
figure = "spi_read.margin_lh_ns"
min = 0
at = {cload = ["30p", "50p"]}

[[spec]]
name = "spi_margin_hl"
figure = "spi_read.margin_hl_ns"
min = 0
at = {cload = ["30p", "50p"]}
corners = ["typ_1p20V_1p60V_25C"]
