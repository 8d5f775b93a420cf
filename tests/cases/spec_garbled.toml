# SPECIFICATION WITH A LINE THAT IS NOT TOML
kind = "analog"

[[spec]]
name = "dc_gain"
figure = "ac.gain_db"
min 66
