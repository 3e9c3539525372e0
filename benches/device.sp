* device probe
.include $ROOT/cells/dev_parent.spice
vd d 0 0.6
vg g 0 0.6
x1 d g 0 dev_parent
xb g y vdd 0 sg13g2_buf_1
.control
op
let idd = -i(vd)
echo "id_a = $&idd"
.endc
.end
