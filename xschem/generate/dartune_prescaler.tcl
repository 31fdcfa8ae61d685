cell "dartune_prescaler: self-biased inverter limiter and CML divide-by-four on the doubler output, off while pre_en is low"

port iopin vdd
port iopin vss
port ipin pre_en
port ipin vbias
port ipin in
port opin clk_div

rppd RB1 pre_en nb 0.5e-6 10e-6 "5.2k from pre_en, about 135 uA"
nmos MB nb nb vss 2u 0.5u 1 "converter tail reference"
rppd RB2 en nf 0.5e-6 10e-6 "5.2k from en, about 130 uA"
nmos MBF nf nf vss 2u 0.5u 1 "own follower reference, the converter closed a loop around the chain through nb"
cmim CBF nf vss 10e-6 10e-6 "150 fF, holds nf still"
nmos MF vdd in fs 8u 0.13u 4 "follower, about 4 fF on dbl"
nmos MFT fs nf vss 8u 0.5u 2 "540 uA, drives the first inverter at 6 GHz"
nmos MEN1 enb pre_en vss 1u 0.13u 1 "enable buffer"
pmos MEP1 enb pre_en vdd 2u 0.13u 1 "enable buffer"
nmos MEN2 en enb vss 2u 0.13u 1 "enable buffer"
pmos MEP2 en enb vdd 4u 0.13u 1 "holds en at vdd while pre_en bounces with the dividers"
cmim CE en vss 20e-6 20e-6 "600 fF"
cmim CC1 fs a1 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF1 a1 y1 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN1 y1 a1 f1 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP1 y1 a1 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS1 f1 en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC2 y1 a2 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF2 a2 y2 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN2 y2 a2 f2 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP2 y2 a2 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS2 f2 en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC3 y2 a3 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF3 a3 y3 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN3 y3 a3 f3 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP3 y3 a3 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS3 f3 en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC4 y3 a4 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF4 a4 y4 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN4 y4 a4 f4 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP4 y4 a4 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS4 f4 en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC5 y4 a5 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF5 a5 y5 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN5 y5 a5 f5 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP5 y5 a5 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS5 f5 en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC6 y5 a6 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF6 a6 y6 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN6 y6 a6 f6 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP6 y6 a6 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS6 f6 pre_en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC7 y6 a7 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF7 a7 y7 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN7 y7 a7 f7 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP7 y7 a7 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS7 f7 pre_en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC8 y7 a8 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF8 a8 y8 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN8 y8 a8 f8 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP8 y8 a8 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS8 f8 pre_en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC9 y8 a9 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF9 a9 y9 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN9 y9 a9 f9 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP9 y9 a9 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS9 f9 pre_en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC10 y9 a10 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF10 a10 y10 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN10 y10 a10 f10 8u 0.13u 4 "gain about 1.45 at 6.2 GHz"
pmos MP10 y10 a10 vdd 16u 0.13u 4 "gain about 1.45 at 6.2 GHz"
nmos MS10 f10 pre_en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
cmim CC11 y10 a11 10e-6 10e-6 "150 fF coupling, settles with RF in 1.5 ns"
rppd RF11 a11 y11 0.5e-6 19e-6 "10k self-bias at the trip point"
nmos MN11 y11 a11 f11 16u 0.13u 8 "strong NMOS, rests low to hold the offset stage high"
pmos MP11 y11 a11 vdd 8u 0.13u 4 "strong NMOS, rests low to hold the offset stage high"
nmos MS11 f11 pre_en vss 16u 0.13u 8 "own footer, a shared rail let the chain oscillate"
nmos MNO yo y11 fo 8u 0.13u 4 "DC-coupled, sized and footed as the chain"
pmos MPO yo y11 vdd 16u 0.13u 4 "trip 75 mV above the rest level of y11 (38 at ss, 115 at ff)"
nmos MSO fo pre_en vss 16u 0.13u 8 footer
pmos MKO yo pre_en vdd 0.5u 0.13u 1 "holds yo high when off"
nmos MNB yb yo vss 8u 0.13u 4 "inverted copy for the pseudo-differential driver"
pmos MPB yb yo vdd 16u 0.13u 4 "inverted copy"
nmos MDA ckn yo tc 8u 0.13u 4 "clock pair, full switching"
nmos MDB ckp yb tc 8u 0.13u 4 "clock pair"
nmos MDT tc nb vss 8u 0.5u 2 "540 uA, never both clocks low as with two inverters"
rppd RDA vdd ckp 1e-6 3.4e-6 "load, 0.45 V swing"
rppd RDB vdd ckn 1e-6 3.4e-6 load
nmos MAS1 an bn MAs 4u 0.13u 2 "sense pair"
nmos MAS2 ap bp MAs 4u 0.13u 2 "sense pair"
nmos MAH1 an ap MAh 8u 0.13u 4 "hold pair, loop gain near 2"
nmos MAH2 ap an MAh 8u 0.13u 4 "hold pair"
nmos MAC1 MAs ckp MAt 6u 0.13u 2 "clock pair"
nmos MAC2 MAh ckn MAt 6u 0.13u 2 "clock pair"
rppd MALP vdd ap 1e-6 5.06e-06 "load, 15 percent longer to leave the metastable start"
rppd MALN vdd an 1e-6 4.4e-06 load
rppd MART MAt MAw 1e-6 2e-06 "resistor tail saves a level"
nmos MASW MAw pre_en vss 8u 0.13u 2 "tail switch"
nmos MBS1 bn ap MBs 4u 0.13u 2 "sense pair"
nmos MBS2 bp an MBs 4u 0.13u 2 "sense pair"
nmos MBH1 bn bp MBh 8u 0.13u 4 "hold pair, loop gain near 2"
nmos MBH2 bp bn MBh 8u 0.13u 4 "hold pair"
nmos MBC1 MBs ckn MBt 6u 0.13u 2 "clock pair"
nmos MBC2 MBh ckp MBt 6u 0.13u 2 "clock pair"
rppd MBLP vdd bp 1e-6 4.4e-06 load
rppd MBLN vdd bn 1e-6 4.4e-06 load
rppd MBRT MBt MBw 1e-6 2e-06 "resistor tail saves a level"
nmos MBSW MBw pre_en vss 8u 0.13u 2 "tail switch"
nmos MCS1 cn dn MCs 2u 0.13u 2 "sense pair"
nmos MCS2 cp dp MCs 2u 0.13u 2 "sense pair"
nmos MCH1 cn cp MCh 4u 0.13u 4 "hold pair, loop gain near 2"
nmos MCH2 cp cn MCh 4u 0.13u 4 "hold pair"
nmos MCC1 MCs bp MCt 4u 0.13u 2 "clock pair"
nmos MCC2 MCh bn MCt 4u 0.13u 2 "clock pair"
rppd MCLP vdd cp 1e-6 9.2e-06 "load, 15 percent longer to leave the metastable start"
rppd MCLN vdd cn 1e-6 8e-06 load
rppd MCRT MCt MCw 1e-6 3e-06 "resistor tail saves a level"
nmos MCSW MCw pre_en vss 8u 0.13u 2 "tail switch"
nmos MDS1 dn cp MDs 2u 0.13u 2 "sense pair"
nmos MDS2 dp cn MDs 2u 0.13u 2 "sense pair"
nmos MDH1 dn dp MDh 4u 0.13u 4 "hold pair, loop gain near 2"
nmos MDH2 dp dn MDh 4u 0.13u 4 "hold pair"
nmos MDC1 MDs bn MDt 4u 0.13u 2 "clock pair"
nmos MDC2 MDh bp MDt 4u 0.13u 2 "clock pair"
rppd MDLP vdd dp 1e-6 8e-06 load
rppd MDLN vdd dn 1e-6 8e-06 load
rppd MDRT MDt MDw 1e-6 3e-06 "resistor tail saves a level"
nmos MDSW MDw pre_en vss 8u 0.13u 2 "tail switch"
nmos MK1 k1 dp tk 2u 0.13u 1 "converter pair"
nmos MK2 ko dn tk 2u 0.13u 1 "converter pair"
pmos MK3 k1 k1 vdd 2u 0.13u 1 "mirror load"
pmos MK4 ko k1 vdd 2u 0.13u 1 "mirror load"
nmos MKT tk nb vss 2u 0.5u 1 "135 uA tail"
pmos MKD ko pre_en vdd 0.5u 0.13u 1 "holds clk_div high when off without a current path"
pmos MKU k1 pre_en vdd 0.5u 0.13u 1 "turns the mirror off with the tails"
nmos MI1N ki ko vss 1u 0.13u 1 "restoring inverter"
pmos MI1P ki ko vdd 1u 0.13u 1 "restoring inverter"
nmos MI2N clk_div ki vss 1u 0.13u 1 "output inverter"
pmos MI2P clk_div ki vdd 2u 0.13u 1 "output inverter"
wire CW_fs fs 3f
wire CW_y1 y1 2f
wire CW_y2 y2 2f
wire CW_y3 y3 2f
wire CW_y4 y4 2f
wire CW_y5 y5 2f
wire CW_y6 y6 2f
wire CW_y7 y7 2f
wire CW_y8 y8 2f
wire CW_y9 y9 2f
wire CW_y10 y10 2f
wire CW_y11 y11 2f
wire CW_yo yo 3f
wire CW_yb yb 2f
wire CW_ckp ckp 5f
wire CW_ckn ckn 5f
wire CW_ap ap 3f
wire CW_an an 3f
wire CW_bp bp 5f
wire CW_bn bn 5f
wire CW_cp cp 3f
wire CW_cn cn 3f
wire CW_dp dp 4f
wire CW_dn dn 4f
wire CW_ko ko 2f
wire CW_clk_div clk_div 5f

note "CW capacitors are estimated wire loads"
