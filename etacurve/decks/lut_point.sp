* etacurve device-table check: each device alone with its four terminals held, for direct operating
* points and AC runs at the check's biases
.lib ${models} ${section}
.option ${options}
.temp ${temperature}
${devices}
.end
