* The cells of bench dc
* up_core, extracted by Magic
* dn_loop
