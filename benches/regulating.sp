* starting guesses for an operating point in regulation, after the count
* Every bench that uses these checks VOUT and the divider current before it
* measures. ngspice takes numbers only in .nodeset.

.nodeset v(vout)=1.2 v(xdut.fb)=0.4 v(xdut.eao)=0.6
.nodeset v(xdut.en_hvb)=0 v(xdut.lim_hvb)=0
