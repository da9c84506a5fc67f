* pool case: resistor divider, no kit models
V1 top 0 dc 1
R1 top middle 1k
R2 middle 0 1k
.control
op
let level = v(middle)
echo "middle $&level"
.endc
.end
