* Comparator input and its route, a wire estimate of the top plate's load

ctop_wire top 0 40f
