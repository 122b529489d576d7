* Quadrature VCO
.include coil.spice

.subckt qvco vdd vss vctrl band3 band2 band1 band0 i_p i_n q_p q_n
xcore vdd vss vctrl band3 band2 band1 band0 i_p i_n q_p q_n qvco_core

* tank coils
xcoil_i i_p i_n vss coil
xcoil_q q_p q_n vss coil
.ends qvco
