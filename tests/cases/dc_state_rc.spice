dc_state guard case: a 50 uA branch behind an RC of 5 us, whose DC answer is known by hand
* V1 = 1 V through R1 = 10 k to node a, C1 = 1 nF at a, VRET and R2 = 10 k from a to ground:
* i(vret) = 1 V / 20 k = 50 uA at DC, reached with a time constant of R1 || R2 x C1 = 5 us.
v1 in 0 dc 1
r1 in a 10k
c1 a 0 1n
vret a b dc 0
r2 b 0 10k
.control
set num_threads=1
FORCED_OPTRAN
op
let g_istrip = i(vret)
echo "rec op $&g_istrip"
.include DC_STATE
.endc
.end
