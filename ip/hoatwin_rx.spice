* receiver top level, hoatwin with its output buffer on rfout
.subckt hoatwin_rx rfin mixout vdd gnd iref ibuf en
xlna rfin rfout vdd gnd iref en hoatwin

* ltrace and rtrace are the buffer's own rf traces, rfout pin to the follower base and follower
* emitter through cmix to the mixout pin, from layout/buffer.py --report
ltrace_rfout rfout rfout_trace 33.8p
rtrace_rfout rfout_trace buffer_rfout 1.19
xbuffer buffer_rfout buffer_mixout vdd gnd ibuf en hoatwin_buffer
ltrace_mixout buffer_mixout mixout_trace 9.29p
rtrace_mixout mixout_trace mixout 883m
.ends hoatwin_rx
