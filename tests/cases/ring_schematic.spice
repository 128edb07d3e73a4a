** ring schematic, as xschem writes it
.subckt ring NW
*.PININFO NW:B
.ends
