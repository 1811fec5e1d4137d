* what drives the stage in every bench: the 200 ohm signal source, the two references and IREF
rinp vinp inp 200
rinn vinn inn 200
vcmi_src vcmi_ref 0 0.4
rcmi vcmi_ref vcmi 50
vcmo_src vcmo_ref 0 0.85
rcmo vcmo_ref vcmo 20
iref vdd iref 10u
