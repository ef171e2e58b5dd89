.subckt gain_net vdd vss outa vna vnb outb gain

* feedback, 6 units each
xrfa1 outa fa1 vss rppd w=1u l=97.175u  ; 25 k at typ, 1 u wide for matching
xrfa2 fa1 fa2 vss rppd w=1u l=97.175u
xrfa3 fa2 fa3 vss rppd w=1u l=97.175u
xrfa4 fa3 fa4 vss rppd w=1u l=97.175u
xrfa5 fa4 fa5 vss rppd w=1u l=97.175u
xrfa6 fa5 vna vss rppd w=1u l=97.175u
xrfb1 outb fb1 vss rppd w=1u l=97.175u
xrfb2 fb1 fb2 vss rppd w=1u l=97.175u
xrfb3 fb2 fb3 vss rppd w=1u l=97.175u
xrfb4 fb3 fb4 vss rppd w=1u l=97.175u
xrfb5 fb4 fb5 vss rppd w=1u l=97.175u
xrfb6 fb5 vnb vss rppd w=1u l=97.175u

* gain-2 rg, 6 + 6 units
xrga1 vna ga1 vss rppd w=1u l=97.175u
xrga2 ga1 ga2 vss rppd w=1u l=97.175u
xrga3 ga2 ga3 vss rppd w=1u l=97.175u
xrga4 ga3 ga4 vss rppd w=1u l=97.175u
xrga5 ga4 ga5 vss rppd w=1u l=97.175u
xrga6 ga5 cm vss rppd w=1u l=97.175u
xrgb1 vnb gb1 vss rppd w=1u l=97.175u
xrgb2 gb1 gb2 vss rppd w=1u l=97.175u
xrgb3 gb2 gb3 vss rppd w=1u l=97.175u
xrgb4 gb3 gb4 vss rppd w=1u l=97.175u
xrgb5 gb4 gb5 vss rppd w=1u l=97.175u
xrgb6 gb5 cm vss rppd w=1u l=97.175u

* gain-4 branch, 3 + 3 units
xrsa1 vna sa1 vss rppd w=1u l=97.175u
xrsa2 sa1 sa2 vss rppd w=1u l=97.175u
xrsa3 sa2 tap_a vss rppd w=1u l=97.175u
xrsb1 vnb sb1 vss rppd w=1u l=97.175u
xrsb2 sb1 sb2 vss rppd w=1u l=97.175u
xrsb3 sb2 tap_b vss rppd w=1u l=97.175u

* branch switch
xmtn tap_a gain tap_b vss sg13_hv_nmos w=20u l=0.45u ng=2  ; ron at low common mode
xmtp tap_a gate_p tap_b cm sg13_hv_pmos w=40u l=0.4u ng=4  ; ron at high common mode

* The drive is referenced to cm, the midpoint of the gain-2 rg, which follows the
* input common mode and carries no signal current. This keeps every gate and drain
* within 3.3 V at a 3.6 V supply without a bias current, but only while cm is above
* about 1 V. The p-switch well also sits on cm to avoid body effect.

* gain copies, 0 or cm and cm or vdd
xmsl cm gain gain_low vss sg13_hv_nmos w=1u l=0.45u              ; drives one gate
xmnl gain cm gain_low vss sg13_hv_nmos w=1u l=0.45u              ; drives one gate
xmsh cm gain gain_high gain_high sg13_hv_pmos w=1u l=0.4u        ; drives one gate, own well
xmph gain cm gain_high gain_high sg13_hv_pmos w=1u l=0.4u        ; drives one gate, own well

* cascoded p-gate driver
xmpu up_mid gain_high vdd vdd sg13_hv_pmos w=0.5u l=4u    ; weak, up_mid stays near cm in edges
xmpc gate_p cm up_mid vdd sg13_hv_pmos w=8u l=0.4u        ; wide, small vgs at edge current
xmnc gate_p cm down_mid vss sg13_hv_nmos w=8u l=0.45u     ; wide, small vgs at edge current
xmnd down_mid gain_low vss vss sg13_hv_nmos w=0.5u l=4u   ; weak, down_mid stays near cm in edges

* The pull that is off would leave its drain to leakage, which at 3.6 V and 0 C takes
* up_mid to vss and puts the whole supply across xmpu. Each mid node is held at cm
* while its own pull is off.
xmuk up_mid gain_high cm vss sg13_hv_nmos w=0.5u l=1u      ; on at gain high, holds up_mid at cm
xmdk down_mid gain_low cm cm sg13_hv_pmos w=0.5u l=1u      ; on at gain low, own well at cm

.ends gain_net
