# deskew: double steps at codes 4, 8 and 12

The first decode used no thermometer gates. Each unit hung on a small switch network taken straight
from the code (a single switch in parallel with a series pair). When an upper bit came on, the top
device of the series pair in four off units turned on and tied the junction of its inner node to the
floating bottom plate. That raised the off capacitance of those four units at once, so the steps at
codes 4, 8 and 12 came out about twice the others (typ, development bench). Every unit now has one
0.3 um NMOS switch driven by its own decoded thermometer gate, so all units load their node alike
whatever the code.
