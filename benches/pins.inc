* Trim pins of Okeref from one code source, shared by the decks

* trim code as one source, so that a bench changes it with alter and keeps its mismatch draw
vcode code 0 {code}
bbit0 bit0 0 v=floor(v(code)+0.5) - 2*floor((v(code)+0.5)/2)
bbit1 bit1 0 v=floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)
bbit2 bit2 0 v=floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)
bbit3 bit3 0 v=floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)
bbit4 bit4 0 v=floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)
bbit5 bit5 0 v=floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)

* trim pins at avdd levels through 10 kOhm
btrim0 drive0 0 v=v(bit0)*v(avdd)
btrim1 drive1 0 v=v(bit1)*v(avdd)
btrim2 drive2 0 v=v(bit2)*v(avdd)
btrim3 drive3 0 v=v(bit3)*v(avdd)
btrim4 drive4 0 v=v(bit4)*v(avdd)
btrim5 drive5 0 v=v(bit5)*v(avdd)
rtrim0 drive0 trim0 10k
rtrim1 drive1 trim1 10k
rtrim2 drive2 trim2 10k
rtrim3 drive3 trim3 10k
rtrim4 drive4 trim4 10k
rtrim5 drive5 trim5 10k
