* Okeref with its trim pins and load, shared by the decks
.include ../cells/okeref.spice

.param code=32 cload=20p
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)-2*floor(code/16)} bit4={floor(code/16)-2*floor(code/32)} bit5={floor(code/32)}

* trim pins at avdd levels through 10 kOhm
btrim0 drive0 0 v={bit0}*v(avdd)
btrim1 drive1 0 v={bit1}*v(avdd)
btrim2 drive2 0 v={bit2}*v(avdd)
btrim3 drive3 0 v={bit3}*v(avdd)
btrim4 drive4 0 v={bit4}*v(avdd)
btrim5 drive5 0 v={bit5}*v(avdd)
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k
rtrim4 drive4 trim4 10k
rtrim5 drive5 trim5 10k

xdut avdd 0 trim0 trim1 trim2 trim3 trim4 trim5 vout okeref
cload vout 0 {cload}

