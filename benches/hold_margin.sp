hold margin at the locked VDDL
.option klu gmin=1e-15 abstol=1e-15

* supplies and reference
vddh vddh 0 {vdd}
vref vref_source 0 1.2
rref vref_source vref 1k

* code bits, from code 15 one code down every 11 us
vcode0 code0_source 0 dc {vdd} pwl(0 {vdd} 11u {vdd} 11.0001u 0 22u 0 22.0001u {vdd} 33u {vdd} 33.0001u 0 44u 0 44.0001u {vdd} 55u {vdd} 55.0001u 0 66u 0 66.0001u {vdd} 77u {vdd} 77.0001u 0 88u 0 88.0001u {vdd} 99u {vdd} 99.0001u 0 110u 0 110.0001u {vdd} 121u {vdd} 121.0001u 0 132u 0 132.0001u {vdd} 143u {vdd} 143.0001u 0 154u 0 154.0001u {vdd} 165u {vdd} 165.0001u 0)
rcode0 code0_source code0 1k
vcode1 code1_source 0 dc {vdd} pwl(0 {vdd} 22u {vdd} 22.0001u 0 44u 0 44.0001u {vdd} 66u {vdd} 66.0001u 0 88u 0 88.0001u {vdd} 110u {vdd} 110.0001u 0 132u 0 132.0001u {vdd} 154u {vdd} 154.0001u 0)
rcode1 code1_source code1 1k
vcode2 code2_source 0 dc {vdd} pwl(0 {vdd} 44u {vdd} 44.0001u 0 88u 0 88.0001u {vdd} 132u {vdd} 132.0001u 0)
rcode2 code2_source code2 1k
vcode3 code3_source 0 dc {vdd} pwl(0 {vdd} 88u {vdd} 88.0001u 0)
rcode3 code3_source code3 1k
Xgen vref code0 code1 code2 code3 vddl vddh 0 vddl_gen

* canary row, written with ones
Xc0 vddh vddh 0 vddl vddl 0 canary_cell
Xc1 vddh vddh 0 vddl vddl 0 canary_cell
Xc2 vddh vddh 0 vddl vddl 0 canary_cell
Xc3 vddh vddh 0 vddl vddl 0 canary_cell
Xc4 vddh vddh 0 vddl vddl 0 canary_cell
Xc5 vddh vddh 0 vddl vddl 0 canary_cell
Xc6 vddh vddh 0 vddl vddl 0 canary_cell
Xc7 vddh vddh 0 vddl vddl 0 canary_cell
Xc8 vddh vddh 0 vddl vddl 0 canary_cell
Xc9 vddh vddh 0 vddl vddl 0 canary_cell
Xc10 vddh vddh 0 vddl vddl 0 canary_cell
Xc11 vddh vddh 0 vddl vddl 0 canary_cell
Xc12 vddh vddh 0 vddl vddl 0 canary_cell
Xc13 vddh vddh 0 vddl vddl 0 canary_cell
Xc14 vddh vddh 0 vddl vddl 0 canary_cell
Xc15 vddh vddh 0 vddl vddl 0 canary_cell

* ordinary cells holding a one and a zero through the search
Xkeep1 vddh vddh 0 vddl vddl 0 bitcell
Xkeep0 vddh vddh 0 vddl vddl 0 bitcell

* open loops, one swept input for every half
vx x_source 0 0
rx x_source x 1k
Xk0a x ka0 vddh 0 vddl vddl 0 canary_half
Xk0b x kb0 vddh 0 vddl vddl 0 canary_mate
Xk1a x ka1 vddh 0 vddl vddl 0 canary_half
Xk1b x kb1 vddh 0 vddl vddl 0 canary_mate
Xk2a x ka2 vddh 0 vddl vddl 0 canary_half
Xk2b x kb2 vddh 0 vddl vddl 0 canary_mate
Xk3a x ka3 vddh 0 vddl vddl 0 canary_half
Xk3b x kb3 vddh 0 vddl vddl 0 canary_mate
Xk4a x ka4 vddh 0 vddl vddl 0 canary_half
Xk4b x kb4 vddh 0 vddl vddl 0 canary_mate
Xk5a x ka5 vddh 0 vddl vddl 0 canary_half
Xk5b x kb5 vddh 0 vddl vddl 0 canary_mate
Xk6a x ka6 vddh 0 vddl vddl 0 canary_half
Xk6b x kb6 vddh 0 vddl vddl 0 canary_mate
Xk7a x ka7 vddh 0 vddl vddl 0 canary_half
Xk7b x kb7 vddh 0 vddl vddl 0 canary_mate
Xk8a x ka8 vddh 0 vddl vddl 0 canary_half
Xk8b x kb8 vddh 0 vddl vddl 0 canary_mate
Xk9a x ka9 vddh 0 vddl vddl 0 canary_half
Xk9b x kb9 vddh 0 vddl vddl 0 canary_mate
Xk10a x ka10 vddh 0 vddl vddl 0 canary_half
Xk10b x kb10 vddh 0 vddl vddl 0 canary_mate
Xk11a x ka11 vddh 0 vddl vddl 0 canary_half
Xk11b x kb11 vddh 0 vddl vddl 0 canary_mate
Xk12a x ka12 vddh 0 vddl vddl 0 canary_half
Xk12b x kb12 vddh 0 vddl vddl 0 canary_mate
Xk13a x ka13 vddh 0 vddl vddl 0 canary_half
Xk13b x kb13 vddh 0 vddl vddl 0 canary_mate
Xk14a x ka14 vddh 0 vddl vddl 0 canary_half
Xk14b x kb14 vddh 0 vddl vddl 0 canary_mate
Xk15a x ka15 vddh 0 vddl vddl 0 canary_half
Xk15b x kb15 vddh 0 vddl vddl 0 canary_mate
Xo0a x a0 vddh 0 vddl vddl 0 half_cell
Xo0b x b0 vddh 0 vddl vddl 0 half_cell
Xo1a x a1 vddh 0 vddl vddl 0 half_cell
Xo1b x b1 vddh 0 vddl vddl 0 half_cell
Xo2a x a2 vddh 0 vddl vddl 0 half_cell
Xo2b x b2 vddh 0 vddl vddl 0 half_cell
Xo3a x a3 vddh 0 vddl vddl 0 half_cell
Xo3b x b3 vddh 0 vddl vddl 0 half_cell
Xo4a x a4 vddh 0 vddl vddl 0 half_cell
Xo4b x b4 vddh 0 vddl vddl 0 half_cell
Xo5a x a5 vddh 0 vddl vddl 0 half_cell
Xo5b x b5 vddh 0 vddl vddl 0 half_cell
Xo6a x a6 vddh 0 vddl vddl 0 half_cell
Xo6b x b6 vddh 0 vddl vddl 0 half_cell
Xo7a x a7 vddh 0 vddl vddl 0 half_cell
Xo7b x b7 vddh 0 vddl vddl 0 half_cell
Xo8a x a8 vddh 0 vddl vddl 0 half_cell
Xo8b x b8 vddh 0 vddl vddl 0 half_cell
Xo9a x a9 vddh 0 vddl vddl 0 half_cell
Xo9b x b9 vddh 0 vddl vddl 0 half_cell
Xo10a x a10 vddh 0 vddl vddl 0 half_cell
Xo10b x b10 vddh 0 vddl vddl 0 half_cell
Xo11a x a11 vddh 0 vddl vddl 0 half_cell
Xo11b x b11 vddh 0 vddl vddl 0 half_cell
Xo12a x a12 vddh 0 vddl vddl 0 half_cell
Xo12b x b12 vddh 0 vddl vddl 0 half_cell
Xo13a x a13 vddh 0 vddl vddl 0 half_cell
Xo13b x b13 vddh 0 vddl vddl 0 half_cell
Xo14a x a14 vddh 0 vddl vddl 0 half_cell
Xo14b x b14 vddh 0 vddl vddl 0 half_cell
Xo15a x a15 vddh 0 vddl vddl 0 half_cell
Xo15b x b15 vddh 0 vddl vddl 0 half_cell
Xo16a x a16 vddh 0 vddl vddl 0 half_cell
Xo16b x b16 vddh 0 vddl vddl 0 half_cell
Xo17a x a17 vddh 0 vddl vddl 0 half_cell
Xo17b x b17 vddh 0 vddl vddl 0 half_cell
Xo18a x a18 vddh 0 vddl vddl 0 half_cell
Xo18b x b18 vddh 0 vddl vddl 0 half_cell
Xo19a x a19 vddh 0 vddl vddl 0 half_cell
Xo19b x b19 vddh 0 vddl vddl 0 half_cell
Xo20a x a20 vddh 0 vddl vddl 0 half_cell
Xo20b x b20 vddh 0 vddl vddl 0 half_cell
Xo21a x a21 vddh 0 vddl vddl 0 half_cell
Xo21b x b21 vddh 0 vddl vddl 0 half_cell
Xo22a x a22 vddh 0 vddl vddl 0 half_cell
Xo22b x b22 vddh 0 vddl vddl 0 half_cell
Xo23a x a23 vddh 0 vddl vddl 0 half_cell
Xo23b x b23 vddh 0 vddl vddl 0 half_cell
Xo24a x a24 vddh 0 vddl vddl 0 half_cell
Xo24b x b24 vddh 0 vddl vddl 0 half_cell
Xo25a x a25 vddh 0 vddl vddl 0 half_cell
Xo25b x b25 vddh 0 vddl vddl 0 half_cell
Xo26a x a26 vddh 0 vddl vddl 0 half_cell
Xo26b x b26 vddh 0 vddl vddl 0 half_cell
Xo27a x a27 vddh 0 vddl vddl 0 half_cell
Xo27b x b27 vddh 0 vddl vddl 0 half_cell
Xo28a x a28 vddh 0 vddl vddl 0 half_cell
Xo28b x b28 vddh 0 vddl vddl 0 half_cell
Xo29a x a29 vddh 0 vddl vddl 0 half_cell
Xo29b x b29 vddh 0 vddl vddl 0 half_cell
Xo30a x a30 vddh 0 vddl vddl 0 half_cell
Xo30b x b30 vddh 0 vddl vddl 0 half_cell
Xo31a x a31 vddh 0 vddl vddl 0 half_cell
Xo31b x b31 vddh 0 vddl vddl 0 half_cell
Xo32a x a32 vddh 0 vddl vddl 0 half_cell
Xo32b x b32 vddh 0 vddl vddl 0 half_cell
Xo33a x a33 vddh 0 vddl vddl 0 half_cell
Xo33b x b33 vddh 0 vddl vddl 0 half_cell
Xo34a x a34 vddh 0 vddl vddl 0 half_cell
Xo34b x b34 vddh 0 vddl vddl 0 half_cell
Xo35a x a35 vddh 0 vddl vddl 0 half_cell
Xo35b x b35 vddh 0 vddl vddl 0 half_cell
Xo36a x a36 vddh 0 vddl vddl 0 half_cell
Xo36b x b36 vddh 0 vddl vddl 0 half_cell
Xo37a x a37 vddh 0 vddl vddl 0 half_cell
Xo37b x b37 vddh 0 vddl vddl 0 half_cell
Xo38a x a38 vddh 0 vddl vddl 0 half_cell
Xo38b x b38 vddh 0 vddl vddl 0 half_cell
Xo39a x a39 vddh 0 vddl vddl 0 half_cell
Xo39b x b39 vddh 0 vddl vddl 0 half_cell
Xo40a x a40 vddh 0 vddl vddl 0 half_cell
Xo40b x b40 vddh 0 vddl vddl 0 half_cell
Xo41a x a41 vddh 0 vddl vddl 0 half_cell
Xo41b x b41 vddh 0 vddl vddl 0 half_cell
Xo42a x a42 vddh 0 vddl vddl 0 half_cell
Xo42b x b42 vddh 0 vddl vddl 0 half_cell
Xo43a x a43 vddh 0 vddl vddl 0 half_cell
Xo43b x b43 vddh 0 vddl vddl 0 half_cell
Xo44a x a44 vddh 0 vddl vddl 0 half_cell
Xo44b x b44 vddh 0 vddl vddl 0 half_cell
Xo45a x a45 vddh 0 vddl vddl 0 half_cell
Xo45b x b45 vddh 0 vddl vddl 0 half_cell
Xo46a x a46 vddh 0 vddl vddl 0 half_cell
Xo46b x b46 vddh 0 vddl vddl 0 half_cell
Xo47a x a47 vddh 0 vddl vddl 0 half_cell
Xo47b x b47 vddh 0 vddl vddl 0 half_cell
Xo48a x a48 vddh 0 vddl vddl 0 half_cell
Xo48b x b48 vddh 0 vddl vddl 0 half_cell
Xo49a x a49 vddh 0 vddl vddl 0 half_cell
Xo49b x b49 vddh 0 vddl vddl 0 half_cell
Xo50a x a50 vddh 0 vddl vddl 0 half_cell
Xo50b x b50 vddh 0 vddl vddl 0 half_cell
Xo51a x a51 vddh 0 vddl vddl 0 half_cell
Xo51b x b51 vddh 0 vddl vddl 0 half_cell
Xo52a x a52 vddh 0 vddl vddl 0 half_cell
Xo52b x b52 vddh 0 vddl vddl 0 half_cell
Xo53a x a53 vddh 0 vddl vddl 0 half_cell
Xo53b x b53 vddh 0 vddl vddl 0 half_cell
Xo54a x a54 vddh 0 vddl vddl 0 half_cell
Xo54b x b54 vddh 0 vddl vddl 0 half_cell
Xo55a x a55 vddh 0 vddl vddl 0 half_cell
Xo55b x b55 vddh 0 vddl vddl 0 half_cell
Xo56a x a56 vddh 0 vddl vddl 0 half_cell
Xo56b x b56 vddh 0 vddl vddl 0 half_cell
Xo57a x a57 vddh 0 vddl vddl 0 half_cell
Xo57b x b57 vddh 0 vddl vddl 0 half_cell
Xo58a x a58 vddh 0 vddl vddl 0 half_cell
Xo58b x b58 vddh 0 vddl vddl 0 half_cell
Xo59a x a59 vddh 0 vddl vddl 0 half_cell
Xo59b x b59 vddh 0 vddl vddl 0 half_cell
Xo60a x a60 vddh 0 vddl vddl 0 half_cell
Xo60b x b60 vddh 0 vddl vddl 0 half_cell
Xo61a x a61 vddh 0 vddl vddl 0 half_cell
Xo61b x b61 vddh 0 vddl vddl 0 half_cell
Xo62a x a62 vddh 0 vddl vddl 0 half_cell
Xo62b x b62 vddh 0 vddl vddl 0 half_cell
Xo63a x a63 vddh 0 vddl vddl 0 half_cell
Xo63b x b63 vddh 0 vddl vddl 0 half_cell
Xo64a x a64 vddh 0 vddl vddl 0 half_cell
Xo64b x b64 vddh 0 vddl vddl 0 half_cell
Xo65a x a65 vddh 0 vddl vddl 0 half_cell
Xo65b x b65 vddh 0 vddl vddl 0 half_cell
Xo66a x a66 vddh 0 vddl vddl 0 half_cell
Xo66b x b66 vddh 0 vddl vddl 0 half_cell
Xo67a x a67 vddh 0 vddl vddl 0 half_cell
Xo67b x b67 vddh 0 vddl vddl 0 half_cell
Xo68a x a68 vddh 0 vddl vddl 0 half_cell
Xo68b x b68 vddh 0 vddl vddl 0 half_cell
Xo69a x a69 vddh 0 vddl vddl 0 half_cell
Xo69b x b69 vddh 0 vddl vddl 0 half_cell
Xo70a x a70 vddh 0 vddl vddl 0 half_cell
Xo70b x b70 vddh 0 vddl vddl 0 half_cell
Xo71a x a71 vddh 0 vddl vddl 0 half_cell
Xo71b x b71 vddh 0 vddl vddl 0 half_cell
Xo72a x a72 vddh 0 vddl vddl 0 half_cell
Xo72b x b72 vddh 0 vddl vddl 0 half_cell
Xo73a x a73 vddh 0 vddl vddl 0 half_cell
Xo73b x b73 vddh 0 vddl vddl 0 half_cell
Xo74a x a74 vddh 0 vddl vddl 0 half_cell
Xo74b x b74 vddh 0 vddl vddl 0 half_cell
Xo75a x a75 vddh 0 vddl vddl 0 half_cell
Xo75b x b75 vddh 0 vddl vddl 0 half_cell
Xo76a x a76 vddh 0 vddl vddl 0 half_cell
Xo76b x b76 vddh 0 vddl vddl 0 half_cell
Xo77a x a77 vddh 0 vddl vddl 0 half_cell
Xo77b x b77 vddh 0 vddl vddl 0 half_cell
Xo78a x a78 vddh 0 vddl vddl 0 half_cell
Xo78b x b78 vddh 0 vddl vddl 0 half_cell
Xo79a x a79 vddh 0 vddl vddl 0 half_cell
Xo79b x b79 vddh 0 vddl vddl 0 half_cell
Xo80a x a80 vddh 0 vddl vddl 0 half_cell
Xo80b x b80 vddh 0 vddl vddl 0 half_cell
Xo81a x a81 vddh 0 vddl vddl 0 half_cell
Xo81b x b81 vddh 0 vddl vddl 0 half_cell
Xo82a x a82 vddh 0 vddl vddl 0 half_cell
Xo82b x b82 vddh 0 vddl vddl 0 half_cell
Xo83a x a83 vddh 0 vddl vddl 0 half_cell
Xo83b x b83 vddh 0 vddl vddl 0 half_cell
Xo84a x a84 vddh 0 vddl vddl 0 half_cell
Xo84b x b84 vddh 0 vddl vddl 0 half_cell
Xo85a x a85 vddh 0 vddl vddl 0 half_cell
Xo85b x b85 vddh 0 vddl vddl 0 half_cell
Xo86a x a86 vddh 0 vddl vddl 0 half_cell
Xo86b x b86 vddh 0 vddl vddl 0 half_cell
Xo87a x a87 vddh 0 vddl vddl 0 half_cell
Xo87b x b87 vddh 0 vddl vddl 0 half_cell
Xo88a x a88 vddh 0 vddl vddl 0 half_cell
Xo88b x b88 vddh 0 vddl vddl 0 half_cell
Xo89a x a89 vddh 0 vddl vddl 0 half_cell
Xo89b x b89 vddh 0 vddl vddl 0 half_cell
Xo90a x a90 vddh 0 vddl vddl 0 half_cell
Xo90b x b90 vddh 0 vddl vddl 0 half_cell
Xo91a x a91 vddh 0 vddl vddl 0 half_cell
Xo91b x b91 vddh 0 vddl vddl 0 half_cell
Xo92a x a92 vddh 0 vddl vddl 0 half_cell
Xo92b x b92 vddh 0 vddl vddl 0 half_cell
Xo93a x a93 vddh 0 vddl vddl 0 half_cell
Xo93b x b93 vddh 0 vddl vddl 0 half_cell
Xo94a x a94 vddh 0 vddl vddl 0 half_cell
Xo94b x b94 vddh 0 vddl vddl 0 half_cell
Xo95a x a95 vddh 0 vddl vddl 0 half_cell
Xo95b x b95 vddh 0 vddl vddl 0 half_cell
Xo96a x a96 vddh 0 vddl vddl 0 half_cell
Xo96b x b96 vddh 0 vddl vddl 0 half_cell
Xo97a x a97 vddh 0 vddl vddl 0 half_cell
Xo97b x b97 vddh 0 vddl vddl 0 half_cell
Xo98a x a98 vddh 0 vddl vddl 0 half_cell
Xo98b x b98 vddh 0 vddl vddl 0 half_cell
Xo99a x a99 vddh 0 vddl vddl 0 half_cell
Xo99b x b99 vddh 0 vddl vddl 0 half_cell
Xo100a x a100 vddh 0 vddl vddl 0 half_cell
Xo100b x b100 vddh 0 vddl vddl 0 half_cell
Xo101a x a101 vddh 0 vddl vddl 0 half_cell
Xo101b x b101 vddh 0 vddl vddl 0 half_cell
Xo102a x a102 vddh 0 vddl vddl 0 half_cell
Xo102b x b102 vddh 0 vddl vddl 0 half_cell
Xo103a x a103 vddh 0 vddl vddl 0 half_cell
Xo103b x b103 vddh 0 vddl vddl 0 half_cell
Xo104a x a104 vddh 0 vddl vddl 0 half_cell
Xo104b x b104 vddh 0 vddl vddl 0 half_cell
Xo105a x a105 vddh 0 vddl vddl 0 half_cell
Xo105b x b105 vddh 0 vddl vddl 0 half_cell
Xo106a x a106 vddh 0 vddl vddl 0 half_cell
Xo106b x b106 vddh 0 vddl vddl 0 half_cell
Xo107a x a107 vddh 0 vddl vddl 0 half_cell
Xo107b x b107 vddh 0 vddl vddl 0 half_cell
Xo108a x a108 vddh 0 vddl vddl 0 half_cell
Xo108b x b108 vddh 0 vddl vddl 0 half_cell
Xo109a x a109 vddh 0 vddl vddl 0 half_cell
Xo109b x b109 vddh 0 vddl vddl 0 half_cell
Xo110a x a110 vddh 0 vddl vddl 0 half_cell
Xo110b x b110 vddh 0 vddl vddl 0 half_cell
Xo111a x a111 vddh 0 vddl vddl 0 half_cell
Xo111b x b111 vddh 0 vddl vddl 0 half_cell
Xo112a x a112 vddh 0 vddl vddl 0 half_cell
Xo112b x b112 vddh 0 vddl vddl 0 half_cell
Xo113a x a113 vddh 0 vddl vddl 0 half_cell
Xo113b x b113 vddh 0 vddl vddl 0 half_cell
Xo114a x a114 vddh 0 vddl vddl 0 half_cell
Xo114b x b114 vddh 0 vddl vddl 0 half_cell
Xo115a x a115 vddh 0 vddl vddl 0 half_cell
Xo115b x b115 vddh 0 vddl vddl 0 half_cell
Xo116a x a116 vddh 0 vddl vddl 0 half_cell
Xo116b x b116 vddh 0 vddl vddl 0 half_cell
Xo117a x a117 vddh 0 vddl vddl 0 half_cell
Xo117b x b117 vddh 0 vddl vddl 0 half_cell
Xo118a x a118 vddh 0 vddl vddl 0 half_cell
Xo118b x b118 vddh 0 vddl vddl 0 half_cell
Xo119a x a119 vddh 0 vddl vddl 0 half_cell
Xo119b x b119 vddh 0 vddl vddl 0 half_cell
Xo120a x a120 vddh 0 vddl vddl 0 half_cell
Xo120b x b120 vddh 0 vddl vddl 0 half_cell
Xo121a x a121 vddh 0 vddl vddl 0 half_cell
Xo121b x b121 vddh 0 vddl vddl 0 half_cell
Xo122a x a122 vddh 0 vddl vddl 0 half_cell
Xo122b x b122 vddh 0 vddl vddl 0 half_cell
Xo123a x a123 vddh 0 vddl vddl 0 half_cell
Xo123b x b123 vddh 0 vddl vddl 0 half_cell
Xo124a x a124 vddh 0 vddl vddl 0 half_cell
Xo124b x b124 vddh 0 vddl vddl 0 half_cell
Xo125a x a125 vddh 0 vddl vddl 0 half_cell
Xo125b x b125 vddh 0 vddl vddl 0 half_cell
Xo126a x a126 vddh 0 vddl vddl 0 half_cell
Xo126b x b126 vddh 0 vddl vddl 0 half_cell
Xo127a x a127 vddh 0 vddl vddl 0 half_cell
Xo127b x b127 vddh 0 vddl vddl 0 half_cell


.save v(vddh) v(vddl) v(xc0.q) v(xc0.qb) v(xc1.q) v(xc1.qb) v(xc2.q) v(xc2.qb) v(xc3.q) v(xc3.qb) v(xc4.q) v(xc4.qb) v(xc5.q) v(xc5.qb) v(xc6.q) v(xc6.qb) v(xc7.q) v(xc7.qb) v(xc8.q) v(xc8.qb) v(xc9.q) v(xc9.qb) v(xc10.q) v(xc10.qb) v(xc11.q) v(xc11.qb) v(xc12.q) v(xc12.qb) v(xc13.q) v(xc13.qb) v(xc14.q) v(xc14.qb) v(xc15.q) v(xc15.qb) v(xkeep1.q) v(xkeep1.qb) v(xkeep0.q) v(xkeep0.qb)
.save v(ka0) v(kb0)
.save v(ka1) v(kb1)
.save v(ka2) v(kb2)
.save v(ka3) v(kb3)
.save v(ka4) v(kb4)
.save v(ka5) v(kb5)
.save v(ka6) v(kb6)
.save v(ka7) v(kb7)
.save v(ka8) v(kb8)
.save v(ka9) v(kb9)
.save v(ka10) v(kb10)
.save v(ka11) v(kb11)
.save v(ka12) v(kb12)
.save v(ka13) v(kb13)
.save v(ka14) v(kb14)
.save v(ka15) v(kb15)
.save v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4) v(a5) v(b5) v(a6) v(b6) v(a7) v(b7)
.save v(a8) v(b8) v(a9) v(b9) v(a10) v(b10) v(a11) v(b11) v(a12) v(b12) v(a13) v(b13) v(a14) v(b14) v(a15) v(b15)
.save v(a16) v(b16) v(a17) v(b17) v(a18) v(b18) v(a19) v(b19) v(a20) v(b20) v(a21) v(b21) v(a22) v(b22) v(a23) v(b23)
.save v(a24) v(b24) v(a25) v(b25) v(a26) v(b26) v(a27) v(b27) v(a28) v(b28) v(a29) v(b29) v(a30) v(b30) v(a31) v(b31)
.save v(a32) v(b32) v(a33) v(b33) v(a34) v(b34) v(a35) v(b35) v(a36) v(b36) v(a37) v(b37) v(a38) v(b38) v(a39) v(b39)
.save v(a40) v(b40) v(a41) v(b41) v(a42) v(b42) v(a43) v(b43) v(a44) v(b44) v(a45) v(b45) v(a46) v(b46) v(a47) v(b47)
.save v(a48) v(b48) v(a49) v(b49) v(a50) v(b50) v(a51) v(b51) v(a52) v(b52) v(a53) v(b53) v(a54) v(b54) v(a55) v(b55)
.save v(a56) v(b56) v(a57) v(b57) v(a58) v(b58) v(a59) v(b59) v(a60) v(b60) v(a61) v(b61) v(a62) v(b62) v(a63) v(b63)
.save v(a64) v(b64) v(a65) v(b65) v(a66) v(b66) v(a67) v(b67) v(a68) v(b68) v(a69) v(b69) v(a70) v(b70) v(a71) v(b71)
.save v(a72) v(b72) v(a73) v(b73) v(a74) v(b74) v(a75) v(b75) v(a76) v(b76) v(a77) v(b77) v(a78) v(b78) v(a79) v(b79)
.save v(a80) v(b80) v(a81) v(b81) v(a82) v(b82) v(a83) v(b83) v(a84) v(b84) v(a85) v(b85) v(a86) v(b86) v(a87) v(b87)
.save v(a88) v(b88) v(a89) v(b89) v(a90) v(b90) v(a91) v(b91) v(a92) v(b92) v(a93) v(b93) v(a94) v(b94) v(a95) v(b95)
.save v(a96) v(b96) v(a97) v(b97) v(a98) v(b98) v(a99) v(b99) v(a100) v(b100) v(a101) v(b101) v(a102) v(b102) v(a103) v(b103)
.save v(a104) v(b104) v(a105) v(b105) v(a106) v(b106) v(a107) v(b107) v(a108) v(b108) v(a109) v(b109) v(a110) v(b110) v(a111) v(b111)
.save v(a112) v(b112) v(a113) v(b113) v(a114) v(b114) v(a115) v(b115) v(a116) v(b116) v(a117) v(b117) v(a118) v(b118) v(a119) v(b119)
.save v(a120) v(b120) v(a121) v(b121) v(a122) v(b122) v(a123) v(b123) v(a124) v(b124) v(a125) v(b125) v(a126) v(b126) v(a127) v(b127)

.control
op
let high_level = v(vddh)
set high = $&high_level
destroy all
* butterflies at every code, the locked one among them
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level0 = $high * (floor($code / 1) - 2 * floor($code / 2))
  alter vcode0 dc = $&level0
  let level1 = $high * (floor($code / 2) - 2 * floor($code / 4))
  alter vcode1 dc = $&level1
  let level2 = $high * (floor($code / 4) - 2 * floor($code / 8))
  alter vcode2 dc = $&level2
  let level3 = $high * (floor($code / 8) - 2 * floor($code / 16))
  alter vcode3 dc = $&level3
  dc vx -0.1 0.85 0.02
  wrdata sweep_$code v(vddl) v(ka0) v(kb0) v(ka1) v(kb1) v(ka2) v(kb2) v(ka3) v(kb3) v(ka4) v(kb4) v(ka5) v(kb5) v(ka6) v(kb6) v(ka7) v(kb7) v(ka8) v(kb8) v(ka9) v(kb9) v(ka10) v(kb10) v(ka11) v(kb11) v(ka12) v(kb12) v(ka13) v(kb13) v(ka14) v(kb14) v(ka15) v(kb15) v(a0) v(b0) v(a1) v(b1) v(a2) v(b2) v(a3) v(b3) v(a4) v(b4) v(a5) v(b5) v(a6) v(b6) v(a7) v(b7) v(a8) v(b8) v(a9) v(b9) v(a10) v(b10) v(a11) v(b11) v(a12) v(b12) v(a13) v(b13) v(a14) v(b14) v(a15) v(b15) v(a16) v(b16) v(a17) v(b17) v(a18) v(b18) v(a19) v(b19) v(a20) v(b20) v(a21) v(b21) v(a22) v(b22) v(a23) v(b23) v(a24) v(b24) v(a25) v(b25) v(a26) v(b26) v(a27) v(b27) v(a28) v(b28) v(a29) v(b29) v(a30) v(b30) v(a31) v(b31) v(a32) v(b32) v(a33) v(b33) v(a34) v(b34) v(a35) v(b35) v(a36) v(b36) v(a37) v(b37) v(a38) v(b38) v(a39) v(b39) v(a40) v(b40) v(a41) v(b41) v(a42) v(b42) v(a43) v(b43) v(a44) v(b44) v(a45) v(b45) v(a46) v(b46) v(a47) v(b47) v(a48) v(b48) v(a49) v(b49) v(a50) v(b50) v(a51) v(b51) v(a52) v(b52) v(a53) v(b53) v(a54) v(b54) v(a55) v(b55) v(a56) v(b56) v(a57) v(b57) v(a58) v(b58) v(a59) v(b59) v(a60) v(b60) v(a61) v(b61) v(a62) v(b62) v(a63) v(b63) v(a64) v(b64) v(a65) v(b65) v(a66) v(b66) v(a67) v(b67) v(a68) v(b68) v(a69) v(b69) v(a70) v(b70) v(a71) v(b71) v(a72) v(b72) v(a73) v(b73) v(a74) v(b74) v(a75) v(b75) v(a76) v(b76) v(a77) v(b77) v(a78) v(b78) v(a79) v(b79) v(a80) v(b80) v(a81) v(b81) v(a82) v(b82) v(a83) v(b83) v(a84) v(b84) v(a85) v(b85) v(a86) v(b86) v(a87) v(b87) v(a88) v(b88) v(a89) v(b89) v(a90) v(b90) v(a91) v(b91) v(a92) v(b92) v(a93) v(b93) v(a94) v(b94) v(a95) v(b95) v(a96) v(b96) v(a97) v(b97) v(a98) v(b98) v(a99) v(b99) v(a100) v(b100) v(a101) v(b101) v(a102) v(b102) v(a103) v(b103) v(a104) v(b104) v(a105) v(b105) v(a106) v(b106) v(a107) v(b107) v(a108) v(b108) v(a109) v(b109) v(a110) v(b110) v(a111) v(b111) v(a112) v(b112) v(a113) v(b113) v(a114) v(b114) v(a115) v(b115) v(a116) v(b116) v(a117) v(b117) v(a118) v(b118) v(a119) v(b119) v(a120) v(b120) v(a121) v(b121) v(a122) v(b122) v(a123) v(b123) v(a124) v(b124) v(a125) v(b125) v(a126) v(b126) v(a127) v(b127)
  destroy all
end
.endc
.end
