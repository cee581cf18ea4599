.subckt clockgen clks eoc outp outn compclk ready decision vdd vss
.ends clockgen
