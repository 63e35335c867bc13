* a subcircuit that instantiates itself
.subckt again A Y
x1 A Y again
.ends again
