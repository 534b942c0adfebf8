* KLU takes the extracted netlists about 1.4 times faster than the default solver, with the same
* figures. The noise bench keeps the default, since KLU breaks .noise.
.options klu
