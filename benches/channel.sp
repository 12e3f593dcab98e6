channel insertion loss at 8 GHz
.include $ROOT/benches/channel.inc

* PORTS
Vp sp 0 dc 0 ac 0.5
Vn sn 0 dc 0 ac -0.5
Rsp sp ip 50
Rsn sn in 50
Xch ip in op on channel
Rtp op 0 50
Rtn on 0 50

.control
set num_threads=1
ac lin 3 8e9 9e9
let loss = -db(2 * (v(op) - v(on)))
let loss_8g = loss[0]
echo "loss_db = $&loss_8g"
* CPU FOR THE CI TABLE
rusage time
.endc
.end
