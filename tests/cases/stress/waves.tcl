# ------------------------------------------------------------------------------
# waves.tcl  node voltages of the stress cases, three points each
# ------------------------------------------------------------------------------

set wave_nodes {n1 n2 xtop.inner xtop.tap}

# transistor worst: n2 - xtop.inner = -1.7 V at point 2
set wave_device_worst {
    {1.4 -0.2 0.5  0.0}
    {0.2  0.1 0.0  0.1}
    {0.1  0.0 1.7  0.0}
}

# resistor worst: n2 - xtop.tap = 2.2 V at point 1
set wave_resistor_worst {
    {0.3  0.2 0.1  0.0}
    {0.4  0.2 0.3 -2.0}
    {0.1  0.0 0.2  0.0}
}

# n1 and n2 swing about 2 V in phase, so their pair bounds at 2.0 V and reads
# 0.1 V; n2 - xtop.inner = 1.4 V at point 2 is the worst
set wave_in_phase {
    {-1.0 -1.0  0.0  0.0}
    { 0.0 -0.1  0.0  0.0}
    { 0.9  1.0 -0.4  0.0}
}

# the device worst halved: a second run whose worst is 0.85 V
set wave_device_half {
    {0.7 -0.1 0.25 0.0}
    {0.1  0.05 0.0 0.05}
    {0.05 0.0 0.85 0.0}
}
