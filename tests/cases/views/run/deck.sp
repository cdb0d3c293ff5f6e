* divider whose power the runner reads
.include inc/a.spice
.control
op
let power_uw = v(mid)*1e6
let frame_us = 100
echo "power_uw = $&power_uw"
echo "frame_us = $&frame_us"
.endc
.end
