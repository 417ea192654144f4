* four single-ended 50 ohm ports, one on each rf pin, and the next driver's input across the output
* each port reaches its pin through a 1 uf dc block, so the ports leave the operating point as it is
vp1 port1 0 dc 0 ac 1 portnum=1 z0=50
cblock1 port1 rfin_p 1u
vp2 port2 0 dc 0 ac 0 portnum=2 z0=50
cblock2 port2 rfin_n 1u
vp3 port3 0 dc 0 ac 0 portnum=3 z0=50
cblock3 port3 rfout_p 1u
vp4 port4 0 dc 0 ac 0 portnum=4 z0=50
cblock4 port4 rfout_n 1u
xnext rfout_p rfout_n 0 tb_next_driver
