* kt_core: kowtune less its coils
* include the blocks' cells
.include kt_bias.spice
.include kt_stage1.spice
.include kt_stage2.spice
.include kt_buffer.spice
.include kt_atten.spice
.subckt kt_core vdd vss en inp inn outp outn iref iq1 iq2 t1_0 t1_1 t1_2 t2_0 t2_1 t2_2 lp hl tp1 tn1 tp2 tn2
* generate the bias lines for both stages and the buffer; eng holds the neg-gm cells off in hl
XB vdd vss en iref nb1 nb2 nl ncas vg nbuf lp hl eng kt_bias
* shunt the input pins in hl (the attenuator)
XA vdd vss hl inp inn kt_atten
* amplify in the two tuned stages: tank 1 (tp1 tn1) feeds stage 2's coupling caps
XS1 vdd vss eng inp inn tp1 tn1 nb1 nl ncas vg iq1 t1_0 t1_1 t1_2 kt_stage1
XS2 vdd vss eng tp1 tn1 tp2 tn2 nb2 nl ncas vg iq2 t2_0 t2_1 t2_2 kt_stage2
* drive the outputs from tank 2 through the followers
XO vdd vss en tp2 tn2 outp outn nbuf kt_buffer
.ends kt_core
