# TAP ties the wells and ends every row. 15 um plus the TAP's width stays within the 20 um of LU.a and LU.b.
tapcell -tapcell_master TAP -endcap_master TAP -distance 15 -tap_prefix TAP_ -endcap_prefix ENDCAP_
