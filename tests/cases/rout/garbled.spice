* garbled.spice   Not a deck
{{{ .dc
