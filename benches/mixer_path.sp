BILHARM mixer: rf-to-if resistance of each LO phase
.param vcm=0.35

vdd vdd 0 {vdd}

* gates through kit buffers, one phase at a time
vlop lop_in 0 {vdd}
vlon lon_in 0 0
xblop lop lop_in vdd 0 sg13g2_buf_2
xblon lon lon_in vdd 0 sg13g2_buf_2

* RF side 10 mV differential about the IF amplifier's input common mode,
* IF side held at that level as the amplifier's virtual grounds
vrfp rfp 0 {vcm + 5m}
vrfn rfn 0 {vcm - 5m}
vifp ifp 0 {vcm}
vifn ifn 0 {vcm}
xdut rfp rfn lop lon ifp ifn 0 mixer

.control
op
let high = @vdd[dc]
let current = (i(vifn) - i(vifp)) / 2
let path = 10m / abs(2 * current)
set lop_value = "$&path"
alter vlop dc = 0
alter vlon dc = $&high
op
let current = (i(vifp) - i(vifn)) / 2
let path_lon = 10m / abs(2 * current)
let path_lop = $lop_value
let split = abs(path_lop - path_lon)
echo "path_lop_ohm = $&path_lop"
echo "path_lon_ohm = $&path_lon"
echo "phase_split_ohm = $&split"
.endc
.end
