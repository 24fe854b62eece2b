* ============================================================================
* sensor.spice        Chemiresistor sensor model for the benches
* ============================================================================
* Needs the parameters rb (ohm) and csens (F), and a node sensor_dr that the
* deck drives with dR/Rb in ppm. vsensor is the noise input of .noise.
* The change of resistance is a voltage I·dR in series with Rb, so rsensor
* keeps the thermal noise of Rb.

vsensor   sens         sensor_rb    dc 0 ac 1
rsensor   sensor_rb    sensor_step  {rb}
bsensor   sensor_step  0            v = i(vsensor) * {rb} * v(sensor_dr) * 1e-6
csensor   sens         0            {csens}
