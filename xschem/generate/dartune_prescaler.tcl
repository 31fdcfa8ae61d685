cell "dartune_prescaler: CML limiter, clock driver and divide-by-four on the doubler output, off while pre_en is low"

port iopin vdd
port iopin vss
port ipin pre_en
port ipin vbias
port ipin in
port opin clk_div

note "Every limiter tail mirrors vbias at 11 uA/um, so gm*R of the rppd-loaded stages follows the constant-gm reference. The tails are wide because the pairs leave them only about 0.17 V at 1.08 V."
note "The first four limiter stages sit in an offset loop. Their outputs, low-passed by RFP, RFN and CF, bias the input pair, so the offset of the first stages is not amplified down the chain."
note "R5N is 3.3 percent longer than R5P. With the input still, that offset drives stages 6 to 9 to one side, so the clock is held and the dividers stay in one state. With a signal, o5 already carries several times that offset, so the clock edges move only slightly."
note "Each group of stages has its own bias line with its own decoupling, so the switching of the later stages does not reach the first ones through the tail bias."
note "CW capacitors are estimated wire loads"

# enable
nmos MEN enb pre_en vss 0.5u 0.13u 1
pmos MEP enb pre_en vdd 1u 0.13u 1

# local bias from vbias
nmos MBR nr vbias vss 8u 1u 4 "twice the vbias diode, 104 uA"
nmos MBS pd pre_en nr 2u 0.13u 1 switch
pmos MPD pd pd vdd 16u 0.5u 4
pmos MPU pd pre_en vdd 0.5u 0.13u 1 "off pull-up"

# bias line of stages 1 to 4
pmos MPA na pd vdd 12u 0.5u 3 "78 uA"
nmos MNA na na vss 7.2u 0.3u 1 "as every tail, short for a quick line"
nmos MNAO na enb vss 0.5u 0.13u 1 "off pull-down"
cmim CA na vss 6e-6 6e-6 "55 fF, local decoupling"

# bias line of stages 5 and 6
pmos MPB nb pd vdd 12u 0.5u 3 "78 uA"
nmos MNB nb nb vss 7.2u 0.3u 1 "density as MNA"
nmos MNBO nb enb vss 0.5u 0.13u 1 "off pull-down"
cmim CB nb vss 6e-6 6e-6 "55 fF"

# bias line of stages 7 to 9, the output stage and the clock driver
pmos MPC nc pd vdd 12u 0.5u 3 "78 uA"
nmos MNC nc nc vss 7.2u 0.3u 1 "density as MNA"
nmos MNCO nc enb vss 0.5u 0.13u 1 "off pull-down"
cmim CC nc vss 6e-6 6e-6 "55 fF"

# bias line of the dividers and the converter
pmos MPE nd pd vdd 12u 0.5u 3 "78 uA"
nmos MNE nd nd vss 6.2u 0.3u 1 "narrower than MNA, so the divider tails run 16 percent denser, for speed at 1.08 V"
nmos MNF nd enb vss 0.5u 0.13u 1 "off pull-down"
cmim CD nd vss 6e-6 6e-6 "55 fF"

# offset loop, the input pair biased from the low-passed outputs of stage 4
rhigh RFP o4p fp 0.5e-6 13.5e-6 "40k, a 5 MHz pole with CF. Short, so it adds little load on o4p"
rhigh RFN o4n fn 0.5e-6 13.5e-6 "40k"
cmim CF fp fn 16e-6 16e-6 "388 fF across the pair, so only the difference is filtered"

# input coupling
cmim CIP in g1p 5e-6 5e-6 "38 fF, 10x the input pair"
rhigh RIP fn g1p 0.5e-6 3.4e-6 "10k, 0.4 ns with the coupling cap"
cmim CIN g1n vss 5e-6 5e-6 "matches CIP"
rhigh RIN fp g1n 0.5e-6 3.4e-6 "10k"

# limiter
set last 9
for {set stage 1} {$stage <= $last} {incr stage} {
    if {$stage == 1} {
        set inp g1p
        set inn g1n
    } else {
        set inp o[expr {$stage - 1}]p
        set inn o[expr {$stage - 1}]n
    }
    if {$stage <= 4} {
        set line na
    } elseif {$stage <= 6} {
        set line nb
    } else {
        set line nc
    }
    set first [expr {$stage == 1}]
    nmos M${stage}A o${stage}n $inp t$stage 4u 0.13u 4 [expr {$first ? "1 um fingers, about 4 fF on the input" : ""}]
    nmos M${stage}B o${stage}p $inn t$stage 4u 0.13u 4
    nmos M${stage}T t$stage $line vss 36u 0.3u 5 [expr {$first ? "390 uA" : ""}]
    rppd R${stage}P vdd o${stage}p 0.5e-6 3.6e-6 [expr {$first ? "2k, narrow for the least parasitic load" : ""}]
    if {$stage == 5} {
        rppd R${stage}N vdd o${stage}n 0.5e-6 3.72e-6 "3.3 percent over R5P, 13 mV at o5 with the input still"
    } else {
        rppd R${stage}N vdd o${stage}n 0.5e-6 3.6e-6
    }
    wire CW_o${stage}p o${stage}p 2f
    wire CW_o${stage}n o${stage}n 2f
}

# output stage
nmos MHA hn o${last}p th 8u 0.13u 8 "wide, so o9 switches it fully at 8 GHz"
nmos MHB hp o${last}n th 8u 0.13u 8
nmos MHT th nc vss 57.6u 0.3u 8 "624 uA"
rppd RHP vdd hp 1e-6 3e-6 "800, 0.5 V swing"
rppd RHN vdd hn 1e-6 3e-6

# clock driver
nmos MGA ckn hp tg 8u 0.13u 8 "steers fully on the output stage swing"
nmos MGB ckp hn tg 8u 0.13u 8
nmos MGT tg nc vss 57.6u 0.3u 8 "624 uA"
rppd RGP vdd ckp 1e-6 2.8e-6 "750, 0.47 V swing"
rppd RGN vdd ckn 1e-6 2.8e-6

# first divide-by-two
nmos MAS1 an bn MAs 4u 0.13u 2 "sense pair"
nmos MAS2 ap bp MAs 4u 0.13u 2 "sense pair"
nmos MAH1 an ap MAh 6u 0.13u 2 "hold pair, gm*R near 2"
nmos MAH2 ap an MAh 6u 0.13u 2 "hold pair"
nmos MAC1 MAs ckp MAt 4u 0.13u 2 "clock pair"
nmos MAC2 MAh ckn MAt 4u 0.13u 2 "clock pair"
nmos MAT MAt nd vss 33.6u 0.3u 4 "420 uA"
rppd RAP vdd ap 1e-6 4.2e-6 "5 percent over 1.1k"
rppd RAN vdd an 1e-6 4e-6 "1.1k, 0.4 V swing"

nmos MBS1 bn ap MBs 4u 0.13u 2 "sense pair"
nmos MBS2 bp an MBs 4u 0.13u 2 "sense pair"
nmos MBH1 bn bp MBh 6u 0.13u 2 "hold pair"
nmos MBH2 bp bn MBh 6u 0.13u 2 "hold pair"
nmos MBC1 MBs ckn MBt 4u 0.13u 2 "clock pair"
nmos MBC2 MBh ckp MBt 4u 0.13u 2 "clock pair"
nmos MBT MBt nd vss 33.6u 0.3u 4 "420 uA"
rppd RBP vdd bp 1e-6 4e-6 "1.1k"
rppd RBN vdd bn 1e-6 4e-6 "1.1k"

# start kick
# A latch in hold keeps its balanced start under a held clock, and at 1.08 V the first divider keeps it under a 6 GHz clock as well.
# One side of each divider is therefore pulled low until ed has risen, 5 to 7 ns after pre_en.
rhigh RDL pre_en ed 0.5e-6 6.8e-6 "20k"
cmim CDL ed vss 12e-6 12e-6 "218 fF, 4.4 ns"
nmos MI3N edb ed vss 0.5u 0.13u 1
pmos MI3P edb ed vdd 1u 0.13u 1
nmos MKA an edb kx 2u 0.13u 2 "pulls an about 0.2 V low"
nmos MKB bn edb kx 2u 0.13u 2
nmos MKC dn edb kx 2u 0.13u 2
nmos MKD kx pre_en vss 6u 0.13u 6 "at the bottom, so an, bn and dn are apart once edb is low"

# second divide-by-two
nmos MCS1 cn dn MCs 2u 0.13u 2 "sense pair"
nmos MCS2 cp dp MCs 2u 0.13u 2 "sense pair"
nmos MCH1 cn cp MCh 4u 0.13u 2 "hold pair, gm*R near 2"
nmos MCH2 cp cn MCh 4u 0.13u 2 "hold pair"
nmos MCC1 MCs bp MCt 4u 0.13u 2 "clock pair"
nmos MCC2 MCh bn MCt 4u 0.13u 2 "clock pair"
nmos MCT MCt nd vss 14.4u 0.3u 2 "180 uA"
rppd RCP vdd cp 1e-6 8.7e-6 "5 percent over 2.2k, leaves the balanced start"
rppd RCN vdd cn 1e-6 8.3e-6 "2.2k, 0.34 V swing"

nmos MDS1 dn cp MDs 2u 0.13u 2 "sense pair"
nmos MDS2 dp cn MDs 2u 0.13u 2 "sense pair"
nmos MDH1 dn dp MDh 4u 0.13u 2 "hold pair"
nmos MDH2 dp dn MDh 4u 0.13u 2 "hold pair"
nmos MDC1 MDs bn MDt 4u 0.13u 2 "clock pair"
nmos MDC2 MDh bp MDt 4u 0.13u 2 "clock pair"
nmos MDT MDt nd vss 14.4u 0.3u 2 "180 uA"
rppd RDP vdd dp 1e-6 8.3e-6 "2.2k"
rppd RDN vdd dn 1e-6 8.3e-6 "2.2k"

# CML to CMOS
nmos MK1 k1 dp tk 8u 0.13u 4 "steers fully on the 0.26 V swing at ss_cold"
nmos MK2 k2 dn tk 8u 0.13u 4
nmos MKT tk nd vss 19.2u 0.3u 4 "240 uA, rails at 1.5 GHz and 1.08 V"
pmos MK3 k1 k1 vdd 6u 0.13u 2
pmos MK4 k2 k2 vdd 6u 0.13u 2
pmos MK5 ko k2 vdd 6u 0.13u 2 pull-up
pmos MK6 km k1 vdd 6u 0.13u 2
nmos MK7 km km vss 3u 0.13u 1
nmos MK8 ko km vss 3u 0.13u 1 pull-down
pmos MKU ko pre_en vdd 0.5u 0.13u 1 "holds clk_div high when off"
nmos MI1N ki ko vss 0.5u 0.13u 1
pmos MI1P ki ko vdd 1u 0.13u 1
nmos MI2N clk_div ki vss 1u 0.13u 1
pmos MI2P clk_div ki vdd 2u 0.13u 1

# wire loads
wire CW_in in 2f
wire CW_g1p g1p 2f
wire CW_g1n g1n 2f
wire CW_hp hp 2f
wire CW_hn hn 2f
wire CW_ckp ckp 4f
wire CW_ckn ckn 4f
wire CW_ap ap 3f
wire CW_an an 3f
wire CW_bp bp 4f
wire CW_bn bn 4f
wire CW_cp cp 3f
wire CW_cn cn 3f
wire CW_dp dp 3f
wire CW_dn dn 3f
wire CW_ko ko 2f
wire CW_clk_div clk_div 5f
wire CW_fp fp 5f "runs back to stage 1"
wire CW_fn fn 5f "runs back to stage 1"
wire CW_na na 5f
wire CW_nb nb 5f
wire CW_nc nc 8f
wire CW_nd nd 8f
