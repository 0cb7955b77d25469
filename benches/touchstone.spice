remneut four-port S-parameters for Touchstone files
.include amplifier.spice

V1 rfinp 0 dc 0 ac 1 portnum 1 z0 50
V2 rfinn 0 dc 0 ac 1 portnum 2 z0 50
V3 rfoutp 0 dc 0 ac 1 portnum 3 z0 50
V4 rfoutn 0 dc 0 ac 1 portnum 4 z0 50

.control
sp lin 473 1e9 60e9
set wr_singlescale
set wr_vecnames
wrdata touchstone.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
echo "ports 4" > touchstone.txt
echo "z0 50" >> touchstone.txt
.endc
.end
