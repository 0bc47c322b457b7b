* bank whose top plate is named otherwise
.subckt bank TOP C
C1 TOP C 306.4f
.ends bank
