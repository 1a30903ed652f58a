* sicchop stability: loop gain of each feedback loop by Tian's method

* MFB op-amp in its network
* supplies, and bias and VCM from the bias cell
vsup vdd 0 {vdd}
ven en 0 {vdd}
vgain gain 0 0
vgainb gainb 0 {vdd}
vchop chop 0 {vdd}
xbias vdd 0 en ibq_spare imfb ilp vcm bias
xibq_spare ibq_spare ibq_spare 0 0 sg13_lv_nmos w=4u l=2u ng=1

* whole cell with its inputs at VCM, whose IMFB diode also biases the op-amp below
xdut vdd 0 vcm vcm outp outn imfb vcm gain en mfb

* the MFB network at gain low around a second op-amp, broken at its outputs
xfp vdd 0 vcm fp imfb mfb_follower
xfn vdd 0 vcm fn imfb mfb_follower
xnp 0 fp yp ip dp gainb mfb_network
xnn 0 fn yn in dn gainb mfb_network
xmw3 dp gain dn 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xa vdd 0 in ip op on yp yn vcm imfb mfb_opamp

* probes and injections
vprp op yp dc 0 ac 0
vprn on yn dc 0 ac 0
iinp 0 yp dc 0 ac 0
iinn 0 yn dc 0 ac 0

* next stage on the network side
xdem vdd 0 chop yp yn lp ln demodulator
vrst rst 0 0
xlp vdd 0 lp ln lpp lpn ilp vcm en rst lowpass
clpp lpp 0 2p
clpn lpn 0 2p


* Sallen-Key buffer: supply, bias and VCM from the bias cell
vlp_en lp_en 0 {vdd}
vlp_rst lp_rst 0 0
xlp_bias vdd 0 lp_en lp_ibq lp_imfb lp_ilp lp_vcm bias
xlp_mbq lp_ibq lp_ibq 0 0 sg13_lv_nmos w=4u l=2u ng=1
xlp_mmfb lp_imfb lp_imfb 0 0 sg13_lv_nmos w=4u l=2u ng=1

* whole low-pass cell, which also holds the ILP diode
xlp_cell vdd 0 lp_inp lp_inn lp_outp lp_outn lp_ilp lp_vcm lp_en lp_rst lowpass
rlp_sp lp_vcm lp_inp 3k
rlp_sn lp_vcm lp_inn 3k
clp_p lp_outp 0 2p
clp_n lp_outn 0 2p

* one section with its loop broken between buffer output and network
vlp_rstq lp_rstq 0 0
rlp_sx lp_vcm lp_inx 3k
xlp_sec vdd 0 lp_inx lp_outx lp_drive lp_ilp lp_rstq lowpass_section
vlp_probe lp_drive lp_outx dc 0 ac 0
ilp_probe 0 lp_drive dc 0 ac 0
clp_x lp_outx 0 2p



* biquad common-mode loops, on the MFB part's supplies and VCM

* each copy below has a bias cell of its own, as in the channel
* the cell itself, inputs at VCM, loaded by the mfb
xbias0 vdd 0 en ibq0 imfb0 ilp0 vcm0 bias
xilp0 ilp0 ilp0 0 0 sg13_lv_nmos w=2.2u l=2u ng=1
xbq_dut vdd 0 vcm0 vcm0 bq_outp bq_outn ibq0 vcm0 en rst biquad
xbq_mfb vdd 0 bq_outp bq_outn bq_mp bq_mn imfb0 vcm0 gain en mfb

* tank common-mode loop broken at its control line
xbias1 vdd 0 en ibq1 imfb1 ilp1 vcm1 bias
xilp1 ilp1 ilp1 0 0 sg13_lv_nmos w=2.2u l=2u ng=1
xcut1 vdd 0 vcm1 vcm1 op1 on1 ibq1 vcm1 en rst cmoa cmob cmi1 cmi1 biquad_core
xmfb1 vdd 0 op1 on1 mp1 mn1 imfb1 vcm1 gain en mfb
vpo cmoa cmob dc 0 ac 0
iio 0 cmob dc 0 ac 0

* inner common-mode loop broken at its control line
xbias2 vdd 0 en ibq2 imfb2 ilp2 vcm2 bias
xilp2 ilp2 ilp2 0 0 sg13_lv_nmos w=2.2u l=2u ng=1
xcut2 vdd 0 vcm2 vcm2 op2 on2 ibq2 vcm2 en rst cmo2 cmo2 cmia cmib biquad_core
xmfb2 vdd 0 op2 on2 mp2 mn2 imfb2 vcm2 gain en mfb
vpi cmia cmib dc 0 ac 0
iii 0 cmib dc 0 ac 0


.control
save vdd yp yn vprp#branch vprn#branch lp_drive vlp_probe#branch cmob cmib vpo#branch vpi#branch

* MFB loops at gain low, then at gain high, where R1 is ten times larger
op
let m_vdd = v(vdd)
set supply = "$&m_vdd"
foreach gain_high 0 1
  if $gain_high eq 1
    alter vgain dc = $supply
    alter vgainb dc = 0
    set suffix = "_gain_high"
  else
    set suffix = ""
  end

  * differential loop
  alter vprp acmag = 1
  alter vprn acmag = -1
  ac dec 40 1k 1g
  let vd = (v(yp) - v(yn))/2
  let id = (i(vprp) - i(vprn))/2
  set voltage_plot = $curplot
  alter vprp acmag = 0
  alter vprn acmag = 0
  alter iinp acmag = 1
  alter iinn acmag = -1
  ac dec 40 1k 1g
  let vi = (v(yp) - v(yn))/2
  let ii = (i(vprp) - i(vprn))/2
  let t = -1/(1 - 1/(2*({$voltage_plot}.id*vi - {$voltage_plot}.vd*ii) - {$voltage_plot}.vd - ii))
  let m_mag = db(t)
  let m_ph = 180/pi*cph(t)
  meas ac m_fc when m_mag=0 fall=last
  meas ac m_phc find m_ph at=m_fc
  let m_pm = 180 + m_phc
  let m_fc_mhz = m_fc/1e6
  echo "mfb_pm{$suffix}_deg = $&m_pm"
  echo "m_diff_fc{$suffix}_mhz = $&m_fc_mhz"

  * common-mode loop
  alter iinp acmag = 0
  alter iinn acmag = 0
  alter vprp acmag = 1
  alter vprn acmag = 1
  ac dec 40 1k 1g
  let vd = (v(yp) + v(yn))/2
  let id = (i(vprp) + i(vprn))/2
  set voltage_plot = $curplot
  alter vprp acmag = 0
  alter vprn acmag = 0
  alter iinp acmag = 1
  alter iinn acmag = 1
  ac dec 40 1k 1g
  let vi = (v(yp) + v(yn))/2
  let ii = (i(vprp) + i(vprn))/2
  let t = -1/(1 - 1/(2*({$voltage_plot}.id*vi - {$voltage_plot}.vd*ii) - {$voltage_plot}.vd - ii))
  let m_mag = db(t)
  let m_ph = 180/pi*cph(t)
  meas ac m_fc when m_mag=0 fall=last
  meas ac m_phc find m_ph at=m_fc
  let m_pm = 180 + m_phc
  let m_fc_mhz = m_fc/1e6
  echo "mfb_cmfb_pm{$suffix}_deg = $&m_pm"
  echo "m_cm_fc{$suffix}_mhz = $&m_fc_mhz"
  alter iinp acmag = 0
  alter iinn acmag = 0
end
alter vgain dc = 0
alter vgainb dc = $supply

* Sallen-Key buffer loop
alter iinn acmag = 0
alter iinp acmag = 0
alter vprp acmag = 0
alter vprn acmag = 0
alter vlp_probe acmag = 1
ac dec 40 10 1g
let vd = v(lp_drive)
let id = i(vlp_probe)
set voltage_plot = $curplot
alter vlp_probe acmag = 0
alter ilp_probe acmag = 1
ac dec 40 10 1g
let vi = v(lp_drive)
let ii = i(vlp_probe)
let t = -1/(1 - 1/(2*({$voltage_plot}.id*vi - {$voltage_plot}.vd*ii) + {$voltage_plot}.vd + ii))
let m_mag = db(t)
let m_ph = 180/pi*cph(t)
meas ac m_fc when m_mag=0 cross=last
meas ac m_phc find m_ph at=m_fc
let buffer_pm_deg = 180 + m_phc
let m_fc_khz = m_fc/1e3
echo "buffer_pm_deg = $&buffer_pm_deg"
echo "m_buffer_fc_khz = $&m_fc_khz"

* biquad common-mode loops
alter vlp_probe acmag = 0
alter ilp_probe acmag = 0

alter vpo acmag = 1
alter vpi acmag = 1
ac dec 40 1k 1g
let vdo = v(cmob)
let ido = i(vpo)
let vdi = v(cmib)
let idi = i(vpi)
set voltage_plot = $curplot

* current injection
alter vpo acmag = 0
alter vpi acmag = 0
alter iio acmag = 1
alter iii acmag = 1
ac dec 40 1k 1g
let tout = -1/(1 - 1/(2*({$voltage_plot}.ido*v(cmob) - {$voltage_plot}.vdo*i(vpo)) - {$voltage_plot}.vdo - i(vpo)))
let tin = -1/(1 - 1/(2*({$voltage_plot}.idi*v(cmib) - {$voltage_plot}.vdi*i(vpi)) - {$voltage_plot}.vdi - i(vpi)))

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
.end
