* Running levels as hints for the stability deck's operating point from nothing
* The loop-gain probe splits fb, and with it the operating point from nothing at ss, -40 C failed in gmin and
* source stepping without these hints and passed with them. Hints are dropped after the first iterations, so
* they move no solution. The other decks solve without them, which at zero supply they would only mislead.
.nodeset v(xdut.vlog)=2.2 v(xdut.running)=0.9 v(xdut.iop)=2.0 v(xdut.vcn)=1.4 v(xdut.bufbias)=2.2 v(xdut.sense)=1.5
.nodeset v(xdut.k)=1.0 v(xdut.xbuffer.missing)=0 v(xdut.xbuffer.present)=3.0 v(xdut.xbuffer.first)=2.4
