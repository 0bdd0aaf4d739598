bw_mirror dc bench: input swept from 2.5 to 7.5 uA, output held at vdd/2
.param vdd=1.8

vdd vdd 0 {vdd}
iin vdd iin dc 5u
vout iout 0 {vdd/2}
xdut iin iout 0 bw_mirror

.control
dc iin 2.5u 7.5u 0.25u
let input = 2.5u + 0.25u * vector(21)
let output = -i(vout)
let input_mean = mean(input)
let output_mean = mean(output)
let gain = mean((input - input_mean) * (output - output_mean)) / mean((input - input_mean) * (input - input_mean))
print gain
.endc
.end
