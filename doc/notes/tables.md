# Delay table edges

The first edge measurement failed its own test case. Rise and fall were searched from the input's 50 % point, but a stage that is fast against its input ramp passes 10 % of its swing before the input reaches 50 %, so the 10 % crossing was missed and the edge reported as incomplete.

We now search the 10 % and 90 % crossings outward from the output's own 50 % point. The kit sweeps gave the same table before and after the change, because none of the tabled inverters is that fast against a 50 ps ramp.
