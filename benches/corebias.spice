* BIAS CURRENTS OF THE CORE
* One source a port, as the bias block will deliver them, scaled by node s.
bmtail mtail 0 i={12.5u*v(s)}
bmsink vdd msink i={25u*v(s)}
bmcp mcp 0 i={10u*v(s)}
bmaux vdd maux i={5u*v(s)}
bmout vdd mout i={35u*v(s)}
bntail ntail 0 i={6.25u*v(s)}
bnsink vdd nsink i={18.75u*v(s)}
bncp ncp 0 i={10u*v(s)}
bnaux vdd naux i={5u*v(s)}
