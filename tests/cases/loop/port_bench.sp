* Environment of the known loop, its net y at the top level
xamp y 0 amp
.end
