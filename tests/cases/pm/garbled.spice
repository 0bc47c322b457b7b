* garbled
this is not a deck {
