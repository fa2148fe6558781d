* ---------------------------------------------------------------------------
* power_stage.spice  boost power stage and release sequence
* ---------------------------------------------------------------------------

* Schottky rectifier, 0.3 V at 1 mA at 27 C, drop falling with temperature
.model schottky d (is=1.6e-8 n=1.05 rs=1.0 cjo=1p vj=0.4 m=0.5 eg=0.69 xti=2 bv=20 ibv=1u)

.subckt power_stage sw vout en sink_on
+ vin=0.5 isink=180u tsink=100u trelease=25u

* ---------------------------------------------------------------------------
* Harvester and coil
* ---------------------------------------------------------------------------

vharvest oc 0 {vin}
rharvest oc coil_in 5
lcoil coil_in coil_mid 22u
rcoil coil_mid sw 0.5
* core loss Q 2 pi f L at 2 MHz and Q = 20
rcore coil_in sw 5.53k

drectifier sw vout schottky

* ---------------------------------------------------------------------------
* Storage and load
* ---------------------------------------------------------------------------

cstore vout 0 100n
rload vout 0 10k

* switched sink, 100 ns edge, steered by a control node so the step is in the record
vsink sink_on 0 pwl(0 0 {tsink} 0 {tsink+100n} 1)
gsink vout 0 sink_on 0 {isink}

* ---------------------------------------------------------------------------
* Pre-charge and enable
* ---------------------------------------------------------------------------

* Stands in for cold start: 0 to 1.75 V in 5 us, disconnected at release.
vcharge charge 0 pwl(0 0 5u 1.75)
scharge charge vout hold 0 precharge_switch
vhold hold 0 pwl(0 1 {trelease} 1 {trelease+10n} 0)
.model precharge_switch sw (vt=0.5 vh=0.1 ron=1 roff=1e12)

venable en_source 0 pwl(0 0 {trelease} 0 {trelease+10n} 1.8)
renable en_source en 1k
.ends power_stage
