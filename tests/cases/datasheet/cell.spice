* cell
.subckt tidetank vdd vss lb3 lb2 lb1 lb0 out
.ends tidetank
