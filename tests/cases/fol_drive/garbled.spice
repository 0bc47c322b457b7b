* garbled   Not a deck
this line is not spice
.end
