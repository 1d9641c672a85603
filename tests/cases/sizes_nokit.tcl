# sizing that names a kit that is not on this machine
kit nokit
ota {
    mb0  {device sg13_hv_nmos l 1.0 wf 2.0 nf 2 units 1}
}
