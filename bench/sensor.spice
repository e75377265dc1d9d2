* ---------------------------------------------------------------------------
* sensor.spice   pixel sensor model for the testbenches
* ---------------------------------------------------------------------------

.subckt sensor in vss cdet=250f leak=1n

cdet     in     vss    {cdet}

* The leakage is a reverse-biased junction, so .noise sees its 2qI shot
* noise. EG=0 and XTI=0 hold the current at its value at every
* temperature, and the area scales it from the model's 1 nA.
dleak    vss    in     dleak  area={leak / 1n}
.model dleak d (is=1n n=1 cjo=0 rs=0 eg=0 xti=0)

.ends sensor
