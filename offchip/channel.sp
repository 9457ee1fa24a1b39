* Bench channel

* Victim and two aggressors from the controller's pad (near) to the DRAM's (far)
.subckt channel near far agg1_near agg1_far agg2_near agg2_far

* controller package
Xnear near v0 victim_package
Xnear1 agg1_near a0 aggressor_package
Xnear2 agg2_near b0 aggressor_package

* 50 mm trace in 25 segments of 12 ps
* The aggressors take their loss every second segment, because it only shapes the crosstalk.
Xloss1 v0 v0x line_loss
Xloss1_1 a0 a0x line_loss_double
Xloss1_2 b0 b0x line_loss_double
Xsegment1 v0x v1 a0x a1 b0x b1 trace_segment
Xloss2 v1 v1x line_loss
Xsegment2 v1x v2 a1 a2 b1 b2 trace_segment
Xloss3 v2 v2x line_loss
Xloss3_1 a2 a2x line_loss_double
Xloss3_2 b2 b2x line_loss_double
Xsegment3 v2x v3 a2x a3 b2x b3 trace_segment
Xloss4 v3 v3x line_loss
Xsegment4 v3x v4 a3 a4 b3 b4 trace_segment
Xloss5 v4 v4x line_loss
Xloss5_1 a4 a4x line_loss_double
Xloss5_2 b4 b4x line_loss_double
Xsegment5 v4x v5 a4x a5 b4x b5 trace_segment
Xloss6 v5 v5x line_loss
Xsegment6 v5x v6 a5 a6 b5 b6 trace_segment
Xloss7 v6 v6x line_loss
Xloss7_1 a6 a6x line_loss_double
Xloss7_2 b6 b6x line_loss_double
Xsegment7 v6x v7 a6x a7 b6x b7 trace_segment
Xloss8 v7 v7x line_loss
Xsegment8 v7x v8 a7 a8 b7 b8 trace_segment
Xloss9 v8 v8x line_loss
Xloss9_1 a8 a8x line_loss_double
Xloss9_2 b8 b8x line_loss_double
Xsegment9 v8x v9 a8x a9 b8x b9 trace_segment
Xloss10 v9 v9x line_loss
Xsegment10 v9x v10 a9 a10 b9 b10 trace_segment
Xloss11 v10 v10x line_loss
Xloss11_1 a10 a10x line_loss_double
Xloss11_2 b10 b10x line_loss_double
Xsegment11 v10x v11 a10x a11 b10x b11 trace_segment
Xloss12 v11 v11x line_loss
Xsegment12 v11x v12 a11 a12 b11 b12 trace_segment
Xloss13 v12 v12x line_loss
Xloss13_1 a12 a12x line_loss_double
Xloss13_2 b12 b12x line_loss_double
Xsegment13 v12x v13 a12x a13 b12x b13 trace_segment
Xloss14 v13 v13x line_loss
Xsegment14 v13x v14 a13 a14 b13 b14 trace_segment
Xloss15 v14 v14x line_loss
Xloss15_1 a14 a14x line_loss_double
Xloss15_2 b14 b14x line_loss_double
Xsegment15 v14x v15 a14x a15 b14x b15 trace_segment
Xloss16 v15 v15x line_loss
Xsegment16 v15x v16 a15 a16 b15 b16 trace_segment
Xloss17 v16 v16x line_loss
Xloss17_1 a16 a16x line_loss_double
Xloss17_2 b16 b16x line_loss_double
Xsegment17 v16x v17 a16x a17 b16x b17 trace_segment
Xloss18 v17 v17x line_loss
Xsegment18 v17x v18 a17 a18 b17 b18 trace_segment
Xloss19 v18 v18x line_loss
Xloss19_1 a18 a18x line_loss_double
Xloss19_2 b18 b18x line_loss_double
Xsegment19 v18x v19 a18x a19 b18x b19 trace_segment
Xloss20 v19 v19x line_loss
Xsegment20 v19x v20 a19 a20 b19 b20 trace_segment
Xloss21 v20 v20x line_loss
Xloss21_1 a20 a20x line_loss_double
Xloss21_2 b20 b20x line_loss_double
Xsegment21 v20x v21 a20x a21 b20x b21 trace_segment
Xloss22 v21 v21x line_loss
Xsegment22 v21x v22 a21 a22 b21 b22 trace_segment
Xloss23 v22 v22x line_loss
Xloss23_1 a22 a22x line_loss_double
Xloss23_2 b22 b22x line_loss_double
Xsegment23 v22x v23 a22x a23 b22x b23 trace_segment
Xloss24 v23 v23x line_loss
Xsegment24 v23x v24 a23 a24 b23 b24 trace_segment
Xloss25 v24 v24x line_loss
Xloss25_1 a24 a24x line_loss_double
Xloss25_2 b24 b24x line_loss_double
Xsegment25 v24x v25 a24x a25 b24x b25 trace_segment

* DRAM package
Xfar v25 far victim_package
Xfar1 a25 agg1_far aggressor_package
Xfar2 b25 agg2_far aggressor_package

.ends

* Coupled trace segment of 12 ps, 40 ohm
* Victim cells are 1.5 ps, a tenth of a 15 ps edge. Aggressor cells are 3 ps, which halves their cost
* and moves NEXT and FEXT by about 2%.
.subckt trace_segment in out agg1_in agg1_out agg2_in agg2_out

* victim
L1 in v1 60p
C1 v1 0 31.95f
L2 v1 v2 60p
C2 v2 0 31.95f
L3 v2 v3 60p
C3 v3 0 31.95f
L4 v3 v4 60p
C4 v4 0 31.95f
L5 v4 v5 60p
C5 v5 0 31.95f
L6 v5 v6 60p
C6 v6 0 31.95f
L7 v6 v7 60p
C7 v7 0 31.95f
L8 v7 out 60p
C8 out 0 31.95f

* aggressor 1
La1 agg1_in a1 120p
Ca1 a1 0 68.03f
La2 a1 a2 120p
Ca2 a2 0 68.03f
La3 a2 a3 120p
Ca3 a3 0 68.03f
La4 a3 agg1_out 120p
Ca4 agg1_out 0 68.03f

* aggressor 2
Lb1 agg2_in b1 120p
Cb1 b1 0 68.03f
Lb2 b1 b2 120p
Cb2 b2 0 68.03f
Lb3 b2 b3 120p
Cb3 b3 0 68.03f
Lb4 b3 agg2_out 120p
Cb4 agg2_out 0 68.03f

* mutual capacitance, 5.5% of the victim's
Cma1 v2 a1 4.125f
Cma2 v4 a2 4.125f
Cma3 v6 a3 4.125f
Cma4 out agg1_out 4.125f
Cmb1 v2 b1 4.125f
Cmb2 v4 b2 4.125f
Cmb3 v6 b3 4.125f
Cmb4 out agg2_out 4.125f

* mutual inductance, 7% of the victim's
Ka1 L1 La1 0.0495
Ka2 L2 La1 0.0495
Ka3 L3 La2 0.0495
Ka4 L4 La2 0.0495
Ka5 L5 La3 0.0495
Ka6 L6 La3 0.0495
Ka7 L7 La4 0.0495
Ka8 L8 La4 0.0495
Kb1 L1 Lb1 0.0495
Kb2 L2 Lb1 0.0495
Kb3 L3 Lb2 0.0495
Kb4 L4 Lb2 0.0495
Kb5 L5 Lb3 0.0495
Kb6 L6 Lb3 0.0495
Kb7 L7 Lb4 0.0495
Kb8 L8 Lb4 0.0495

.ends

* Victim package, 24 ps of 40 ohm line in two halves of eight 1.5 ps cells
.subckt victim_package in out

* first half
Xloss1 in s1_0 line_loss
L1_1 s1_0 s1_1 60p
C1_1 s1_1 0 36.08f
L1_2 s1_1 s1_2 60p
C1_2 s1_2 0 36.08f
L1_3 s1_2 s1_3 60p
C1_3 s1_3 0 36.08f
L1_4 s1_3 s1_4 60p
C1_4 s1_4 0 36.08f
L1_5 s1_4 s1_5 60p
C1_5 s1_5 0 36.08f
L1_6 s1_5 s1_6 60p
C1_6 s1_6 0 36.08f
L1_7 s1_6 s1_7 60p
C1_7 s1_7 0 36.08f
L1_8 s1_7 h 60p
C1_8 h 0 36.08f

* second half
Xloss2 h s2_0 line_loss
L2_1 s2_0 s2_1 60p
C2_1 s2_1 0 36.08f
L2_2 s2_1 s2_2 60p
C2_2 s2_2 0 36.08f
L2_3 s2_2 s2_3 60p
C2_3 s2_3 0 36.08f
L2_4 s2_3 s2_4 60p
C2_4 s2_4 0 36.08f
L2_5 s2_4 s2_5 60p
C2_5 s2_5 0 36.08f
L2_6 s2_5 s2_6 60p
C2_6 s2_6 0 36.08f
L2_7 s2_6 s2_7 60p
C2_7 s2_7 0 36.08f
L2_8 s2_7 out 60p
C2_8 out 0 36.08f

.ends

* Aggressor package, 24 ps of 40 ohm line in two halves of four 3 ps cells
.subckt aggressor_package in out

* first half
Xloss1 in s1_0 line_loss
L1_1 s1_0 s1_1 120p
C1_1 s1_1 0 72.15f
L1_2 s1_1 s1_2 120p
C1_2 s1_2 0 72.15f
L1_3 s1_2 s1_3 120p
C1_3 s1_3 0 72.15f
L1_4 s1_3 h 120p
C1_4 h 0 72.15f

* second half
Xloss2 h s2_0 line_loss
L2_1 s2_0 s2_1 120p
C2_1 s2_1 0 72.15f
L2_2 s2_1 s2_2 120p
C2_2 s2_2 0 72.15f
L2_3 s2_2 s2_3 120p
C2_3 s2_3 0 72.15f
L2_4 s2_3 out 120p
C2_4 out 0 72.15f

.ends

* Loss of 12 ps of line
.subckt line_loss in out

* DC resistance
R1 in s1 0.064

* skin effect, R||L corners at 0.5, 3 and 18 GHz
R2 s1 s2 0.3534
L1 s1 s2 112.5p
R3 s2 s3 0.6261
L2 s2 s3 33.21p
R4 s3 out 2.099
L3 s3 out 18.56p

* dielectric, loss tangent about 0.023 from 2 to 15 GHz
R5 out d1 6271
C1 d1 0 12.69f
R6 out d2 1051
C2 d2 0 10.09f

.ends

* Loss of 24 ps of line
.subckt line_loss_double in out

* DC resistance
R1 in s1 0.128

* skin effect, R||L corners at 0.5, 3 and 18 GHz
R2 s1 s2 0.7069
L1 s1 s2 225p
R3 s2 s3 1.252
L2 s2 s3 66.43p
R4 s3 out 4.199
L3 s3 out 37.12p

* dielectric, loss tangent about 0.023 from 2 to 15 GHz
R5 out d1 3135
C1 d1 0 25.38f
R6 out d2 525.7
C2 d2 0 20.18f

.ends
