* Live state of the beta multiplier and the tail branch at tt, as a starting guess for every
* operating point. The loop also has a state at zero current, which the startup bench covers.
.nodeset v(xdut.xbias.pbias)=0.58 v(xdut.xbias.nbias)=0.83 v(xdut.xbias.xdrain)=0.93 v(xdut.xbias.pcore)=0.71
