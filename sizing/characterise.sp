* ACM characterisation of the lv NMOS

* Read by `python3 sizing/acm.py --characterise`: gm/ID sweep (dc) and small-signal points (pt).
.lib cornerMOSlv.lib mos_tt
.param wdev=32u ldev=0.13u ngdev=16
.temp 27
vd d 0 0.6
vg g 0 0.5
xm d g 0 0 sg13_lv_nmos w={wdev} l={ldev} ng={ngdev}
.control
set num_threads=1
set wr_singlescale
echo "dev w = 32e-6"
echo "dev l = 0.13e-6"
echo "dev ng = 16"
echo "dev vds = 0.6"
echo "dev temp_c = 27"
dc vg 0.05 1.2 0.0025
let id = -i(vd)
let gm = deriv(id)
let gmid = gm/id
let mx = maximum(gmid)
let target = mx*2/3
* the 2/3 point lies above the gm/ID maximum: search from the top of the sweep downwards
let k = length(gmid) - 1
while gmid[k] < target
  let k = k - 1
end
* interpolate between k (>= target) and k+1 (< target)
let fr = (gmid[k] - target)/(gmid[k] - gmid[k+1])
let vg3 = v(g)[k] + fr*(v(g)[k+1] - v(g)[k])
let id3 = id[k] + fr*(id[k+1] - id[k])
echo "dc gmid_max = $&mx"
echo "dc vg_if3 = $&vg3"
echo "dc id_if3 = $&id3"
* operating points for the capacitance and noise fit
foreach vgs 0.30 0.34 0.38 0.42 0.46 0.50 0.54 0.58 0.62 0.66 0.70 0.75 0.80 0.90 1.00
  alter vg dc = $vgs
  op
  let p_id = @n.xm.nsg13_lv_nmos[ids]
  let p_gm = @n.xm.nsg13_lv_nmos[gm]
  let p_cgs = @n.xm.nsg13_lv_nmos[cgs]
  let p_cgd = @n.xm.nsg13_lv_nmos[cgd]
  let p_cgb = @n.xm.nsg13_lv_nmos[cgb]
  let p_cgsol = @n.xm.nsg13_lv_nmos[cgsol]
  let p_cgdol = @n.xm.nsg13_lv_nmos[cgdol]
  let p_sid = @n.xm.nsg13_lv_nmos[sid]
  let p_cjd = @n.xm.nsg13_lv_nmos[cjd]
  echo "pt $vgs $&p_id $&p_gm $&p_cgs $&p_cgd $&p_cgb $&p_cgsol $&p_cgdol $&p_sid $&p_cjd"
end
.endc
.end
