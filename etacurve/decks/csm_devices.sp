* etacurve CSM device table of ${cell} ${group}, each terminal held by a source and every temperature set
* by option temp
.lib ${models} ${section}
.option ${options}
v_gate n_gate 0 dc 0 ac 0
v_first n_first 0 dc 0 ac 0
v_second n_second 0 dc 0 ac 0
v_body n_body 0 dc 0
${devices}
.end
