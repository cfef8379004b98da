* Okeref with its trim pins, stby pin and load, shared by the decks
.include ../cells/okeref.spice

.param code=32 cload=20p

.include pins.inc

* stby low through 10 kOhm, running
vstby stby_drive 0 0
rstby stby_drive stby 10k

xdut avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 stby vout okeref
cload vout 0 {cload}

