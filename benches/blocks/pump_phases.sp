* ============================================================================
* pump_phases.sp : supplies, phases and strobe of the pump benches
* ============================================================================

.param period = {1/32768}
.param half   = {period/2}
.param edge   = 5n
.param vref   = 1.5
.param vlow   = 1.4
.param vth    = 1.25
.param change = {period + period/4}
.param reset  = 80n
.param hold   = 155n
.param close  = 170n

* ============================================================================
* Supplies and phases
* ============================================================================

Vdd   vdd   0  {vdd}
Vddd  vddd  0  {vddd}
Vvth  vth_s 0  {vth}

* The clock starts high, so the first phase is a precharge and every node
* has a DC path at the operating point. The strobe is a pulse from the rising
* clk edge at kT to kT + 80 ns, as from the clock generator. The comparator
* has decided by then and waits in reset until p2 opens at kT + 155 ns. p1
* closes from kT + 170 ns and p1d 5 ns later.
Vp1    p1_s    0  PULSE({vdd} 0 {half-edge}    {edge} {edge} {half+close}        {period})
Vp1b   p1b_s   0  PULSE(0 {vdd} {half-edge}    {edge} {edge} {half+close}        {period})
Vp1d   p1d_s   0  PULSE({vdd} 0 {half}         {edge} {edge} {half+close}        {period})
Vp1db  p1db_s  0  PULSE(0 {vdd} {half}         {edge} {edge} {half+close}        {period})
Vp2    p2_s    0  PULSE(0 {vdd} {half+5*edge}  {edge} {edge} {half+hold-6*edge}  {period})
Vp2b   p2b_s   0  PULSE({vdd} 0 {half+5*edge}  {edge} {edge} {half+hold-6*edge}  {period})
Vstb   stb_s   0  PULSE(0 {vdd} {period}       {edge} {edge} {reset-edge}        {period})
Rp1    p1_s    p1      100
Rp1b   p1b_s   p1b     100
Rp1d   p1d_s   p1d     100
Rp1db  p1db_s  p1db    100
Rp2    p2_s    p2      100
Rp2b   p2b_s   p2b     100
Rstb   stb_s   strobe  100

* Each range starts in the other one and changes in the middle of the
* second precharge, as the range latch allows.
Vrnga_a   rnga_a_s   0  PWL(0 0      {change} 0      {change+edge} {vdd})
Vrngab_a  rngab_a_s  0  PWL(0 {vdd}  {change} {vdd}  {change+edge} 0)
Vrnga_b   rnga_b_s   0  PWL(0 {vdd}  {change} {vdd}  {change+edge} 0)
Vrngab_b  rngab_b_s  0  PWL(0 0      {change} 0      {change+edge} {vdd})
Rrnga_a   rnga_a_s   rnga_a   100
Rrngab_a  rngab_a_s  rngab_a  100
Rrnga_b   rnga_b_s   rnga_b   100
Rrngab_b  rngab_b_s  rngab_b  100
