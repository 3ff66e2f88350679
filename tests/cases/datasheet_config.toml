include = "tests/cases/datasheet_limits.toml"

[[bench]]
name = "lane"
command = "true"

[[bench]]
name = "logic"
command = "true"
no_corners = "the RTL takes no corner"

[[spec]]
name = "mux_skew"
figure = "blk_mux.mux_skew_ps"
max = 3
about = "Largest q to qb skew of the three muxes (transistors)"
unit = "ps"
