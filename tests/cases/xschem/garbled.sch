this is not a schematic
{ unbalanced
