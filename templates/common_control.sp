set noaskquit
* one thread per ngspice: the runner starts one process per core
set num_threads=1
* gear integration: converged supply-current integrals where trapezoidal rings. A tight
* truncation-error control (trtol 0.05) puts time points where the waveforms move: measured
* on dfrbpq_1 at 1.2 V, delay within 0.05% and transition within 0.8% of a 0.25 ps fixed-step
* run, with 15-40x fewer time points than a fixed maximum step of the same accuracy.
option method=gear reltol=1e-4 trtol=0.05
* every list ends in a pad element: ngspice treats a one-element vector as a scalar that cannot be indexed
compose vlist values {{ vdd_list | join(" ") }} 0
compose tlist values {{ temp_list | join(" ") }} 0
compose slew_min values {{ slew_min | join(" ") }} 0
compose slew_max values {{ slew_max | join(" ") }} 0
compose slew_scale values {{ slew_scale | join(" ") }} 0
compose guess_d values {{ guess_delay | join(" ") }} 0
let npt = {{ vdd_list | length }}
let lmin = {{ load_min }}
let lmax = {{ load_max }}
let vv = 0
let tt = 0
let smin = 0
let smax = 0
let ramp0 = 0
let tstep = 0
* loop state: vectors made before the first analysis survive every later one
{% for v in prelets %}let {{ v }} = 0
{% endfor %}
