* model.sp  Verilog-A model of ptat_ref beside the extracted block
* ==========================================================================
* Both are fed from one VDD with pwr_on high, and each output is held at
* 1.0 V. The model reads the resistor corner from the kit's res_high_po
* sheet parameter. Currents are printed every 15 C from -40 C to 125 C and
* vbias at -40 C, 35 C and 125 C.

Vdd    vdd 0 {vdd}
Vblock iout_block 0 1.0
Vmodel iout_model 0 1.0

Xdut   vdd 0 vdd iout_block vbias_block ptat_ref
Nmodel vdd 0 vdd iout_model vbias_model ptat_ref_model

.model ptat_ref_model ptat_ref_va
+ rcorner = {sw_sky130_fd_pr__res_high_po_rs > 347 ? 1 : sw_sky130_fd_pr__res_high_po_rs < 301 ? -1 : 0}

.control
dc temp -40 125 15
let block = i(Vblock)
let model = i(Vmodel)
let vbias_block = v(vbias_block)
let vbias_model = v(vbias_model)
let b_m40 = block[0]
let m_m40 = model[0]
echo "i_block_m40 = $&b_m40"
echo "i_model_m40 = $&m_m40"
let b_m25 = block[1]
let m_m25 = model[1]
echo "i_block_m25 = $&b_m25"
echo "i_model_m25 = $&m_m25"
let b_m10 = block[2]
let m_m10 = model[2]
echo "i_block_m10 = $&b_m10"
echo "i_model_m10 = $&m_m10"
let b_5 = block[3]
let m_5 = model[3]
echo "i_block_5 = $&b_5"
echo "i_model_5 = $&m_5"
let b_20 = block[4]
let m_20 = model[4]
echo "i_block_20 = $&b_20"
echo "i_model_20 = $&m_20"
let b_35 = block[5]
let m_35 = model[5]
echo "i_block_35 = $&b_35"
echo "i_model_35 = $&m_35"
let b_50 = block[6]
let m_50 = model[6]
echo "i_block_50 = $&b_50"
echo "i_model_50 = $&m_50"
let b_65 = block[7]
let m_65 = model[7]
echo "i_block_65 = $&b_65"
echo "i_model_65 = $&m_65"
let b_80 = block[8]
let m_80 = model[8]
echo "i_block_80 = $&b_80"
echo "i_model_80 = $&m_80"
let b_95 = block[9]
let m_95 = model[9]
echo "i_block_95 = $&b_95"
echo "i_model_95 = $&m_95"
let b_110 = block[10]
let m_110 = model[10]
echo "i_block_110 = $&b_110"
echo "i_model_110 = $&m_110"
let b_125 = block[11]
let m_125 = model[11]
echo "i_block_125 = $&b_125"
echo "i_model_125 = $&m_125"
let vb_m40 = vbias_block[0]
let vm_m40 = vbias_model[0]
echo "vbias_block_m40 = $&vb_m40"
echo "vbias_model_m40 = $&vm_m40"
let vb_35 = vbias_block[5]
let vm_35 = vbias_model[5]
echo "vbias_block_35 = $&vb_35"
echo "vbias_model_35 = $&vm_35"
let vb_125 = vbias_block[11]
let vm_125 = vbias_model[11]
echo "vbias_block_125 = $&vb_125"
echo "vbias_model_125 = $&vm_125"
.endc
.end
