model block run, gain network ratio
* ---------------------------------------------------------------------------
* ratio.sp          R2/R1 of both legs, normal mode
* ---------------------------------------------------------------------------

Vvdd    VDD   0     {vdd}
Vref    REF   0     0.5
Vshp    SHP   0     1.2
Vshn    SHN   0     1.15
Vout    OUT   0     1.5
Vcal    CAL   0     0
Vcalb   CALB  0     {vdd}

Xnet    VDD 0 SHP SHN REF OUT INP INN CAL CALB    gainnet

.control
set num_threads=1
op

* INN = (SHN R2 + OUT R1)/(R1 + R2), INP = (SHP R2 + REF R1)/(R1 + R2)
let ratio_n = (v(out) - v(inn)) / (v(inn) - v(shn))
let ratio_p = (v(ref) - v(inp)) / (v(inp) - v(shp))
echo "ratio_n = $&ratio_n"
echo "ratio_p = $&ratio_p"
.endc

.end
