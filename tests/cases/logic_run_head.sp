* run at tt, 1.8 V, 27 C
.param MC_MM_SWITCH=0
.include /opt/pdk/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /opt/pdk/sky130A/libs.tech/combined/corners/tt.spice
.option seed=1
.temp 27
.param vdd=1.8
.include cells.spice
channel body follows
vsupply vdd 0 1.8
