* Environment of the known loop
xamp 0 amp
.end
