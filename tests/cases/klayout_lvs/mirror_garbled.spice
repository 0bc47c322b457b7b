* mirror_garbled.spice   Not a netlist
{{{ subckt mirror_garbled
]]] 
