* schematic-level synapse for the sizing study, ideal integrating capacitor
.subckt synapse_candidate VDD VPP VSS IN OUT IBIAS RW
+ wq=8 lq=1 wr=0.42 lr=4 wf=4 lf=1 wb=2 lb=4 kb=1 cap=2p
XMIN IN V1 VDD VDD sky130_fd_pr__pfet_01v8 W={wq} L={lq}
+ AD={0.29*wq} AS={0.29*wq} PD={2*wq+0.58} PS={2*wq+0.58}
XMOUT OUT V0 VDD VDD sky130_fd_pr__pfet_01v8 W={wq} L={lq}
+ AD={0.29*wq} AS={0.29*wq} PD={2*wq+0.58} PS={2*wq+0.58}
XMF VSS IN V1 VPP sky130_fd_pr__pfet_01v8_lvt W={wf} L={lf}
+ AD={0.29*wf} AS={0.29*wf} PD={2*wf+0.58} PS={2*wf+0.58}
* M_R well on RW, tied by the bench to VPP or VDD
XMR V0 IN V1 RW sky130_fd_pr__pfet_01v8_lvt W={wr} L={lr}
+ AD={0.29*wr} AS={0.29*wr} PD={2*wr+0.58} PS={2*wr+0.58}
XMBR IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W={wb} L={lb}
+ AD={0.29*wb} AS={0.29*wb} PD={2*wb+0.58} PS={2*wb+0.58}
XMB V1 IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W={wb*kb} L={lb}
+ AD={0.29*wb*kb} AS={0.29*wb*kb} PD={2*wb*kb+0.58} PS={2*wb*kb+0.58}
C1 V0 VDD {cap}
.ends

* basic cell of Fig. 2 of Shoemaker's paper, M_1 gate on IN and its well on RW
.subckt basic_candidate VDD VSS IN OUT RW
+ wq=8 lq=1 w1=4 l1=1 cap=2p
XMIN IN IN VDD VDD sky130_fd_pr__pfet_01v8 W={wq} L={lq}
+ AD={0.29*wq} AS={0.29*wq} PD={2*wq+0.58} PS={2*wq+0.58}
XMOUT OUT V0 VDD VDD sky130_fd_pr__pfet_01v8 W={wq} L={lq}
+ AD={0.29*wq} AS={0.29*wq} PD={2*wq+0.58} PS={2*wq+0.58}
XM1 V0 IN IN RW sky130_fd_pr__pfet_01v8_lvt W={w1} L={l1}
+ AD={0.29*w1} AS={0.29*w1} PD={2*w1+0.58} PS={2*w1+0.58}
C1 V0 VDD {cap}
.ends
