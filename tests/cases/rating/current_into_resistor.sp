* a current source into a resistor lifts a node to 3.6 V without any voltage source
Iover 0 node 1.2m
Rload node 0 3k
