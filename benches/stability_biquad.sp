* stability_biquad: common-mode feedback loops of the biquad by Tian's method

* biquad top level with both control lines brought out, so one loop can be broken at a time
.subckt biquad_cut VDD VSS INP INN OUTP OUTN IBQ VCM EN RST CMOA CMOB CMIA CMIB
xb VDD VSS EN IBQ ENB ENI VBP VBPC VBNC biquad_bias
x1 ENI VSS INP INN FN FP IBQ biquad_gm1
x2 VDD VSS OUTP OUTN FP FN IBQ VBP biquad_gm2
x3 VDD VSS OUTP OUTN INNN INNP IBQ VBP biquad_gm3
x4 VDD VSS INNP INNN FP FN IBQ VBP biquad_gm4
xf VDD VSS FP FN OUTP OUTN VBP CMOB VBPC IBQ VBNC biquad_fold
xl VDD INNP INNN CMIB biquad_load
xo VDD VSS OUTP OUTN VCM IBQ ENB ENI CMOA biquad_cmfb
xi VDD VSS INNP INNN VCM IBQ ENB ENI CMIA biquad_cmfb
xc1 OUTP VSS cap_cmim w=14u l=14u
xc2 OUTN VSS cap_cmim w=14u l=14u
xc3 INNP INNN cap_cmim w=38u l=38u
xc4 INNP VSS cap_cmim w=10u l=10u
xc5 INNN VSS cap_cmim w=10u l=10u
xmr1 RSTB RST VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
xmr2 RSTB RST VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
xmr3 RSTI RSTB VDD VDD sg13_lv_pmos w=0.5u l=2u ng=1
xmr4 RSTI RSTB VSS VSS sg13_lv_nmos w=0.3u l=2u ng=1
xms1 OUTP RSTI OUTN VSS sg13_lv_nmos w=1u l=0.5u ng=1
xms2 OUTP RSTB OUTN VDD sg13_lv_pmos w=1u l=0.5u ng=1
xms3 INNP RSTI INNN VSS sg13_lv_nmos w=1u l=0.5u ng=1
xms4 INNP RSTB INNN VDD sg13_lv_pmos w=1u l=0.5u ng=1
xcp1 OUTP VSS cparasitic c=5f
xcp2 OUTN VSS cparasitic c=5f
xcp3 INNP VSS cparasitic c=5f
xcp4 INNN VSS cparasitic c=5f
xcp5 CMOA VSS cparasitic c=5f
xcp6 CMIA VSS cparasitic c=5f
.ends

* supplies and bias
vsup vdd 0 {vdd}
vcmref vcmr 0 {vdd/2}
rcm vcmr vcm 1meg
ven en 0 {vdd}
vrst rst 0 0
vgain gain 0 0

* the cell itself, inputs at VCM, loaded by the mfb
iibq vdd ibq 0.5u
iimfb vdd imfb 0.5u
xdut vdd 0 vcm vcm outp outn ibq vcm en rst biquad
xmfb vdd 0 outp outn mp mn imfb vcm gain en mfb

* tank common-mode loop broken at its control line
iibq1 vdd ibq1 0.5u
iimfb1 vdd imfb1 0.5u
xcut1 vdd 0 vcm vcm op1 on1 ibq1 vcm en rst cmoa cmob cmi1 cmi1 biquad_cut
xmfb1 vdd 0 op1 on1 mp1 mn1 imfb1 vcm gain en mfb
vpo cmoa cmob dc 0 ac 0
iio 0 cmob dc 0 ac 0

* inner common-mode loop broken at its control line
iibq2 vdd ibq2 0.5u
iimfb2 vdd imfb2 0.5u
xcut2 vdd 0 vcm vcm op2 on2 ibq2 vcm en rst cmo2 cmo2 cmia cmib biquad_cut
xmfb2 vdd 0 op2 on2 mp2 mn2 imfb2 vcm gain en mfb
vpi cmia cmib dc 0 ac 0
iii 0 cmib dc 0 ac 0

.control
save cmob cmib vpo#branch vpi#branch

* voltage injection
alter vpo acmag = 1
alter vpi acmag = 1
ac dec 40 1k 1g
let vdo = v(cmob)
let ido = i(vpo)
let vdi = v(cmib)
let idi = i(vpi)

* current injection
alter vpo acmag = 0
alter vpi acmag = 0
alter iio acmag = 1
alter iii acmag = 1
ac dec 40 1k 1g
let tout = -1/(1 - 1/(2*(ac1.ido*v(cmob) - ac1.vdo*i(vpo)) - ac1.vdo - i(vpo)))
let tin = -1/(1 - 1/(2*(ac1.idi*v(cmib) - ac1.vdi*i(vpi)) - ac1.vdi - i(vpi)))

* phase margins at unity loop gain
let m_mag_out = abs(tout)
let m_ph_out = 180/pi*cph(tout)
let m_mag_in = abs(tin)
let m_ph_in = 180/pi*cph(tin)
meas ac m_dc_out find m_mag_out at=1k
meas ac m_dc_in find m_mag_in at=1k
meas ac m_fu_out when m_mag_out=1 fall=1
meas ac m_fu_in when m_mag_in=1 fall=1
meas ac m_phu_out find m_ph_out at=m_fu_out
meas ac m_phu_in find m_ph_in at=m_fu_in
let m_pm_out = 180 + m_phu_out
let m_pm_in = 180 + m_phu_in
let biquad_cmfb_pm_deg = m_pm_out
if m_pm_in < m_pm_out
  let biquad_cmfb_pm_deg = m_pm_in
end
echo "m_pm_tank_deg = $&m_pm_out"
echo "m_pm_inner_deg = $&m_pm_in"
echo "biquad_cmfb_pm_deg = $&biquad_cmfb_pm_deg"
.endc
