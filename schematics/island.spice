* the deep n-well island: the replica with both threshold sensors in its band
.subckt island IN OUT TAP VDDR VSS VNW VPW LAUNCH SN SP VDD
xreplica IN OUT TAP VDDR VSS VNW VPW replica
xn LAUNCH SN VDD VSS VNW VPW sensor_n
xp LAUNCH SP VDD VSS VNW VPW sensor_p
.ends island
