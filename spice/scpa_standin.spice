* SCPA stand-in of the whole block
.include scpa_slice16.spice

* Four groups of 19 slices, top plates joined a side
.subckt scpa_standin d_ap0 d_ap1 d_ap2 d_ap3 d_ap4 d_ap5 d_ap6 d_ap7 d_ap8 d_ap9 d_ap10 d_ap11
+ d_ap12 d_ap13 d_ap14 d_ap15 d_ap16 d_ap17 d_ap18 d_an0 d_an1 d_an2 d_an3 d_an4 d_an5 d_an6 d_an7
+ d_an8 d_an9 d_an10 d_an11 d_an12 d_an13 d_an14 d_an15 d_an16 d_an17 d_an18 d_bp0 d_bp1 d_bp2 d_bp3
+ d_bp4 d_bp5 d_bp6 d_bp7 d_bp8 d_bp9 d_bp10 d_bp11 d_bp12 d_bp13 d_bp14 d_bp15 d_bp16 d_bp17 d_bp18
+ d_bn0 d_bn1 d_bn2 d_bn3 d_bn4 d_bn5 d_bn6 d_bn7 d_bn8 d_bn9 d_bn10 d_bn11 d_bn12 d_bn13 d_bn14
+ d_bn15 d_bn16 d_bn17 d_bn18 lo_ap lo_an lo_bp lo_bn top_p top_n vdd vdd_pa vss

* Phase A, P side
XAP0 lo_ap d_ap0 bp_ap0 top_p vdd vdd_pa vss scpa_slice16
XAP1 lo_ap d_ap1 bp_ap1 top_p vdd vdd_pa vss scpa_slice16
XAP2 lo_ap d_ap2 bp_ap2 top_p vdd vdd_pa vss scpa_slice16
XAP3 lo_ap d_ap3 bp_ap3 top_p vdd vdd_pa vss scpa_slice16
XAP4 lo_ap d_ap4 bp_ap4 top_p vdd vdd_pa vss scpa_slice16
XAP5 lo_ap d_ap5 bp_ap5 top_p vdd vdd_pa vss scpa_slice16
XAP6 lo_ap d_ap6 bp_ap6 top_p vdd vdd_pa vss scpa_slice16
XAP7 lo_ap d_ap7 bp_ap7 top_p vdd vdd_pa vss scpa_slice16
XAP8 lo_ap d_ap8 bp_ap8 top_p vdd vdd_pa vss scpa_slice16
XAP9 lo_ap d_ap9 bp_ap9 top_p vdd vdd_pa vss scpa_slice16
XAP10 lo_ap d_ap10 bp_ap10 top_p vdd vdd_pa vss scpa_slice16
XAP11 lo_ap d_ap11 bp_ap11 top_p vdd vdd_pa vss scpa_slice16
XAP12 lo_ap d_ap12 bp_ap12 top_p vdd vdd_pa vss scpa_slice16
XAP13 lo_ap d_ap13 bp_ap13 top_p vdd vdd_pa vss scpa_slice16
XAP14 lo_ap d_ap14 bp_ap14 top_p vdd vdd_pa vss scpa_slice16
XAP15 lo_ap d_ap15 bp_ap15 top_p vdd vdd_pa vss scpa_slice16
XAP16 lo_ap d_ap16 bp_ap16 top_p vdd vdd_pa vss scpa_slice16
XAP17 lo_ap d_ap17 bp_ap17 top_p vdd vdd_pa vss scpa_slice16
XAP18 lo_ap d_ap18 bp_ap18 top_p vdd vdd_pa vss scpa_slice16

* Phase A, N side
XAN0 lo_an d_an0 bp_an0 top_n vdd vdd_pa vss scpa_slice16
XAN1 lo_an d_an1 bp_an1 top_n vdd vdd_pa vss scpa_slice16
XAN2 lo_an d_an2 bp_an2 top_n vdd vdd_pa vss scpa_slice16
XAN3 lo_an d_an3 bp_an3 top_n vdd vdd_pa vss scpa_slice16
XAN4 lo_an d_an4 bp_an4 top_n vdd vdd_pa vss scpa_slice16
XAN5 lo_an d_an5 bp_an5 top_n vdd vdd_pa vss scpa_slice16
XAN6 lo_an d_an6 bp_an6 top_n vdd vdd_pa vss scpa_slice16
XAN7 lo_an d_an7 bp_an7 top_n vdd vdd_pa vss scpa_slice16
XAN8 lo_an d_an8 bp_an8 top_n vdd vdd_pa vss scpa_slice16
XAN9 lo_an d_an9 bp_an9 top_n vdd vdd_pa vss scpa_slice16
XAN10 lo_an d_an10 bp_an10 top_n vdd vdd_pa vss scpa_slice16
XAN11 lo_an d_an11 bp_an11 top_n vdd vdd_pa vss scpa_slice16
XAN12 lo_an d_an12 bp_an12 top_n vdd vdd_pa vss scpa_slice16
XAN13 lo_an d_an13 bp_an13 top_n vdd vdd_pa vss scpa_slice16
XAN14 lo_an d_an14 bp_an14 top_n vdd vdd_pa vss scpa_slice16
XAN15 lo_an d_an15 bp_an15 top_n vdd vdd_pa vss scpa_slice16
XAN16 lo_an d_an16 bp_an16 top_n vdd vdd_pa vss scpa_slice16
XAN17 lo_an d_an17 bp_an17 top_n vdd vdd_pa vss scpa_slice16
XAN18 lo_an d_an18 bp_an18 top_n vdd vdd_pa vss scpa_slice16

* Phase B, P side
XBP0 lo_bp d_bp0 bp_bp0 top_p vdd vdd_pa vss scpa_slice16
XBP1 lo_bp d_bp1 bp_bp1 top_p vdd vdd_pa vss scpa_slice16
XBP2 lo_bp d_bp2 bp_bp2 top_p vdd vdd_pa vss scpa_slice16
XBP3 lo_bp d_bp3 bp_bp3 top_p vdd vdd_pa vss scpa_slice16
XBP4 lo_bp d_bp4 bp_bp4 top_p vdd vdd_pa vss scpa_slice16
XBP5 lo_bp d_bp5 bp_bp5 top_p vdd vdd_pa vss scpa_slice16
XBP6 lo_bp d_bp6 bp_bp6 top_p vdd vdd_pa vss scpa_slice16
XBP7 lo_bp d_bp7 bp_bp7 top_p vdd vdd_pa vss scpa_slice16
XBP8 lo_bp d_bp8 bp_bp8 top_p vdd vdd_pa vss scpa_slice16
XBP9 lo_bp d_bp9 bp_bp9 top_p vdd vdd_pa vss scpa_slice16
XBP10 lo_bp d_bp10 bp_bp10 top_p vdd vdd_pa vss scpa_slice16
XBP11 lo_bp d_bp11 bp_bp11 top_p vdd vdd_pa vss scpa_slice16
XBP12 lo_bp d_bp12 bp_bp12 top_p vdd vdd_pa vss scpa_slice16
XBP13 lo_bp d_bp13 bp_bp13 top_p vdd vdd_pa vss scpa_slice16
XBP14 lo_bp d_bp14 bp_bp14 top_p vdd vdd_pa vss scpa_slice16
XBP15 lo_bp d_bp15 bp_bp15 top_p vdd vdd_pa vss scpa_slice16
XBP16 lo_bp d_bp16 bp_bp16 top_p vdd vdd_pa vss scpa_slice16
XBP17 lo_bp d_bp17 bp_bp17 top_p vdd vdd_pa vss scpa_slice16
XBP18 lo_bp d_bp18 bp_bp18 top_p vdd vdd_pa vss scpa_slice16

* Phase B, N side
XBN0 lo_bn d_bn0 bp_bn0 top_n vdd vdd_pa vss scpa_slice16
XBN1 lo_bn d_bn1 bp_bn1 top_n vdd vdd_pa vss scpa_slice16
XBN2 lo_bn d_bn2 bp_bn2 top_n vdd vdd_pa vss scpa_slice16
XBN3 lo_bn d_bn3 bp_bn3 top_n vdd vdd_pa vss scpa_slice16
XBN4 lo_bn d_bn4 bp_bn4 top_n vdd vdd_pa vss scpa_slice16
XBN5 lo_bn d_bn5 bp_bn5 top_n vdd vdd_pa vss scpa_slice16
XBN6 lo_bn d_bn6 bp_bn6 top_n vdd vdd_pa vss scpa_slice16
XBN7 lo_bn d_bn7 bp_bn7 top_n vdd vdd_pa vss scpa_slice16
XBN8 lo_bn d_bn8 bp_bn8 top_n vdd vdd_pa vss scpa_slice16
XBN9 lo_bn d_bn9 bp_bn9 top_n vdd vdd_pa vss scpa_slice16
XBN10 lo_bn d_bn10 bp_bn10 top_n vdd vdd_pa vss scpa_slice16
XBN11 lo_bn d_bn11 bp_bn11 top_n vdd vdd_pa vss scpa_slice16
XBN12 lo_bn d_bn12 bp_bn12 top_n vdd vdd_pa vss scpa_slice16
XBN13 lo_bn d_bn13 bp_bn13 top_n vdd vdd_pa vss scpa_slice16
XBN14 lo_bn d_bn14 bp_bn14 top_n vdd vdd_pa vss scpa_slice16
XBN15 lo_bn d_bn15 bp_bn15 top_n vdd vdd_pa vss scpa_slice16
XBN16 lo_bn d_bn16 bp_bn16 top_n vdd vdd_pa vss scpa_slice16
XBN17 lo_bn d_bn17 bp_bn17 top_n vdd vdd_pa vss scpa_slice16
XBN18 lo_bn d_bn18 bp_bn18 top_n vdd vdd_pa vss scpa_slice16
.ends scpa_standin
