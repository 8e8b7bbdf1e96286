# ---------------------------------------------------------------------------
# cabin.tcl : default mission, three hot years then seven idle
# ---------------------------------------------------------------------------
wearchar mission define cabin -phase {stress 400K duty 0.5 years 3} -phase {idle 300K years 7}
