* Read lane, one DQ bit and the strobe path

* Keep vdd and vss ahead of the code buses. ngspice turns a node named like a
* parameter into that parameter on a subcircuit line of more than about 100 nodes.
.subckt lane dq dqs_t dqs_c vref odt_en rx_en gate_en bursts0 bursts1 bursts2
+ word0 word1 word2 word3 word4 word5 word6 word7 word_clk clk_even clk_odd load open vdd vss
+ strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7
+ strobe8 strobe9 strobe10 strobe11 strobe12 strobe13 strobe14 strobe15
+ strobe16 strobe17 strobe18 strobe19 strobe20 strobe21 strobe22 strobe23
+ strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31
+ strobe32 strobe33 strobe34 strobe35 strobe36 strobe37 strobe38 strobe39
+ strobe40 strobe41 strobe42 strobe43 strobe44 strobe45 strobe46 strobe47
+ strobe48 strobe49 strobe50 strobe51 strobe52 strobe53 strobe54 strobe55
+ strobe56 strobe57 strobe58 strobe59 strobe60 strobe61 strobe62 strobe63
+ strobe64 strobe65 strobe66 strobe67 strobe68 strobe69 strobe70 strobe71
+ strobe72 strobe73 strobe74 strobe75 strobe76 strobe77 strobe78 strobe79
+ strobe80 strobe81 strobe82 strobe83 strobe84 strobe85 strobe86 strobe87
+ strobe88 strobe89 strobe90 strobe91 strobe92 strobe93 strobe94 strobe95
+ strobe96 strobe97 strobe98 strobe99 strobe100 strobe101 strobe102 strobe103
+ strobe104 strobe105 strobe106 strobe107 strobe108 strobe109 strobe110 strobe111
+ strobe112 strobe113 strobe114 strobe115 strobe116 strobe117 strobe118 strobe119
+ strobe120 strobe121 strobe122 strobe123 strobe124 strobe125 strobe126
+ deskew0 deskew1 deskew2 deskew3 deskew4 deskew5 deskew6 deskew7
+ deskew8 deskew9 deskew10 deskew11 deskew12 deskew13 deskew14 deskew15
+ deskew16 deskew17 deskew18 deskew19 deskew20 deskew21 deskew22 deskew23
+ deskew24 deskew25 deskew26 deskew27 deskew28 deskew29 deskew30 deskew31
+ deskew32 deskew33 deskew34 deskew35 deskew36 deskew37 deskew38 deskew39
+ deskew40 deskew41 deskew42 deskew43 deskew44 deskew45 deskew46 deskew47
+ deskew48 deskew49 deskew50 deskew51 deskew52 deskew53 deskew54 deskew55
+ deskew56 deskew57 deskew58 deskew59 deskew60 deskew61 deskew62 deskew63
+ deskew64 deskew65 deskew66 deskew67 deskew68 deskew69 deskew70 deskew71
+ deskew72 deskew73 deskew74 deskew75 deskew76 deskew77 deskew78 deskew79
+ deskew80 deskew81 deskew82 deskew83 deskew84 deskew85 deskew86 deskew87
+ deskew88 deskew89 deskew90 deskew91 deskew92 deskew93 deskew94 deskew95
+ deskew96 deskew97 deskew98 deskew99 deskew100 deskew101 deskew102 deskew103
+ deskew104 deskew105 deskew106 deskew107 deskew108 deskew109 deskew110 deskew111
+ deskew112 deskew113 deskew114 deskew115 deskew116 deskew117 deskew118 deskew119
+ deskew120 deskew121 deskew122 deskew123 deskew124 deskew125 deskew126
+ te0 te1 te2 te3 te4 te5 te6 te7
+ te8 te9 te10 te11 te12 te13 te14 te15
+ te16 te17 te18 te19 te20 te21 te22 te23
+ te24 te25 te26 te27 te28 te29 te30 te31
+ to0 to1 to2 to3 to4 to5 to6 to7
+ to8 to9 to10 to11 to12 to13 to14 to15
+ to16 to17 to18 to19 to20 to21 to22 to23
+ to24 to25 to26 to27 to28 to29 to30 to31

* pads and termination
Xterm_dq dq odt_en vss term
Xterm_dqs_t dqs_t odt_en vss term
Xterm_dqs_c dqs_c odt_en vss term

* Vref decoupling and its 150 um run
* The receivers of the other seven bits hang on vref outside the lane.
* Each receiver's input pair kicks about 0.3 fC into vref on every data edge,
* so eight bits switching together give 2.5 fC. 6 pF keeps that step at
* 0.52 mV at ff (cscale 0.8), about a fifth of a Vref code step.
Cvref vref vss {6p*cscale}
Cwire_vref vref vss {30f*wirescale*cscale}

* receivers
Xbias rx_en vbn vbp vdd vss rx_bias
Xdq_rx dq vref dq_rx_out vbn vbp vdd vss dq_rx

* strobe receivers, one for each strobe edge
* Each rises a fixed time after its own zero crossing of the pair, so the gate
* rebuilds the strobe from two rising edges and loses no duty to the built-in offset.
Xdqs_rx_rise dqs_t dqs_c dqs_rise vbn vbp vdd vss dqs_rx
Xdqs_rx_fall dqs_c dqs_t dqs_fall vbn vbp vdd vss dqs_rx

* strobe gate, gate_en over 50 um
Cwire_gate_en gate_en vss {10f*wirescale*cscale}
Xgate dqs_rise dqs_fall gate_en bursts0 bursts1 bursts2 dqs_g open vdd vss dqs_gate

* strobe delay and sampler clocks
Xdqs_line dqs_g dqs_d dqs_db vdd vss
+ strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7
+ strobe8 strobe9 strobe10 strobe11 strobe12 strobe13 strobe14 strobe15
+ strobe16 strobe17 strobe18 strobe19 strobe20 strobe21 strobe22 strobe23
+ strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31
+ strobe32 strobe33 strobe34 strobe35 strobe36 strobe37 strobe38 strobe39
+ strobe40 strobe41 strobe42 strobe43 strobe44 strobe45 strobe46 strobe47
+ strobe48 strobe49 strobe50 strobe51 strobe52 strobe53 strobe54 strobe55
+ strobe56 strobe57 strobe58 strobe59 strobe60 strobe61 strobe62 strobe63
+ strobe64 strobe65 strobe66 strobe67 strobe68 strobe69 strobe70 strobe71
+ strobe72 strobe73 strobe74 strobe75 strobe76 strobe77 strobe78 strobe79
+ strobe80 strobe81 strobe82 strobe83 strobe84 strobe85 strobe86 strobe87
+ strobe88 strobe89 strobe90 strobe91 strobe92 strobe93 strobe94 strobe95
+ strobe96 strobe97 strobe98 strobe99 strobe100 strobe101 strobe102 strobe103
+ strobe104 strobe105 strobe106 strobe107 strobe108 strobe109 strobe110 strobe111
+ strobe112 strobe113 strobe114 strobe115 strobe116 strobe117 strobe118 strobe119
+ strobe120 strobe121 strobe122 strobe123 strobe124 strobe125 strobe126 delay_line
* The strobe line carries the strobe inverted, so clk_buf's even half, which
* follows its input, makes clk_odd on the odd trim code, and its odd half makes
* clk_even on the even trim code.
Xclk_buf dqs_d
+ to0 to1 to2 to3 to4 to5 to6 to7
+ to8 to9 to10 to11 to12 to13 to14 to15
+ to16 to17 to18 to19 to20 to21 to22 to23
+ to24 to25 to26 to27 to28 to29 to30 to31
+ te0 te1 te2 te3 te4 te5 te6 te7
+ te8 te9 te10 te11 te12 te13 te14 te15
+ te16 te17 te18 te19 te20 te21 te22 te23
+ te24 te25 te26 te27 te28 te29 te30 te31
+ clk_odd clk_even vdd vss clk_buf

* strobe distribution to eight bits, 150 um each
Cwire_clk_even clk_even vss {30f*wirescale*cscale}
Cwire_clk_odd clk_odd vss {30f*wirescale*cscale}
Cwire_load load vss {30f*wirescale*cscale}
Cwire_open open vss {30f*wirescale*cscale}

* DQ deskew and the copy of the strobe insertion
Xdeskew dq_rx_out deskew_out deskew_outb vdd vss
+ deskew0 deskew1 deskew2 deskew3 deskew4 deskew5 deskew6 deskew7
+ deskew8 deskew9 deskew10 deskew11 deskew12 deskew13 deskew14 deskew15
+ deskew16 deskew17 deskew18 deskew19 deskew20 deskew21 deskew22 deskew23
+ deskew24 deskew25 deskew26 deskew27 deskew28 deskew29 deskew30 deskew31
+ deskew32 deskew33 deskew34 deskew35 deskew36 deskew37 deskew38 deskew39
+ deskew40 deskew41 deskew42 deskew43 deskew44 deskew45 deskew46 deskew47
+ deskew48 deskew49 deskew50 deskew51 deskew52 deskew53 deskew54 deskew55
+ deskew56 deskew57 deskew58 deskew59 deskew60 deskew61 deskew62 deskew63
+ deskew64 deskew65 deskew66 deskew67 deskew68 deskew69 deskew70 deskew71
+ deskew72 deskew73 deskew74 deskew75 deskew76 deskew77 deskew78 deskew79
+ deskew80 deskew81 deskew82 deskew83 deskew84 deskew85 deskew86 deskew87
+ deskew88 deskew89 deskew90 deskew91 deskew92 deskew93 deskew94 deskew95
+ deskew96 deskew97 deskew98 deskew99 deskew100 deskew101 deskew102 deskew103
+ deskew104 deskew105 deskew106 deskew107 deskew108 deskew109 deskew110 deskew111
+ deskew112 deskew113 deskew114 deskew115 deskew116 deskew117 deskew118 deskew119
+ deskew120 deskew121 deskew122 deskew123 deskew124 deskew125 deskew126 delay_line
Xsplit deskew_out d db vdd vss dq_split

* samplers and demultiplexers
Xsampler_even d db clk_even q_even qb_even vdd vss sampler
Xsampler_odd d db clk_odd q_odd qb_odd vdd vss sampler
Xtimer clk_even clk_odd open load word_clk vdd vss word_timer
Xdemux_even q_even clk_even open load word0 word2 word4 word6 vdd vss demux
Xdemux_odd q_odd clk_odd open load word1 word3 word5 word7 vdd vss demux

* word outputs, 20 um each

Cwire_word0 word0 vss {4f*wirescale*cscale}
Cwire_word1 word1 vss {4f*wirescale*cscale}
Cwire_word2 word2 vss {4f*wirescale*cscale}
Cwire_word3 word3 vss {4f*wirescale*cscale}
Cwire_word4 word4 vss {4f*wirescale*cscale}
Cwire_word5 word5 vss {4f*wirescale*cscale}
Cwire_word6 word6 vss {4f*wirescale*cscale}
Cwire_word7 word7 vss {4f*wirescale*cscale}
Cwire_word_clk word_clk vss {4f*wirescale*cscale}

.ends lane
