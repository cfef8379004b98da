* Okeref with its trim pins and load, shared by the decks
.include ../cells/okeref.spice

.param code=32 cload=20p

.include pins.inc

xdut avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 vout okeref
cload vout 0 {cload}
