# ---------------------------------------------------------------------------
# config.mk -- ORFS platform of the ed_hv rows
# ---------------------------------------------------------------------------

export PROCESS                      = ihp-sg13g2

# ---------------------------------------------------------------------------
# Technology and cells
# ---------------------------------------------------------------------------

# scripts/block.sh joins the site and every row cell into ed_hv.lef
export TECH_LEF                     = $(PLATFORM_DIR)/lef/sg13g2_tech.lef
export SC_LEF                       = $(PLATFORM_DIR)/lef/ed_hv.lef

export TYP_LIB_FILES                = $(PLATFORM_DIR)/lib/ed_hv_typ_3p30V_25C.lib
export SLOW_LIB_FILES               = $(PLATFORM_DIR)/lib/ed_hv_slow_3p00V_125C.lib
export LIB_FILES                    = $(TYP_LIB_FILES)
export GDS_FILES                    = $(sort $(wildcard $(PLATFORM_DIR)/gds/*.gds))

# the header switch is placed by hand, never chosen by a tool
export DONT_USE_CELLS               = ed_hv_hdrsw_8

export PLACE_SITE                   = ed_hv_site
export FILL_CELLS                   = ed_hv_fill

export MAKE_TRACKS                  = $(PLATFORM_DIR)/make_tracks.tcl
export TAPCELL_TCL                  = $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL                      = $(PLATFORM_DIR)/pdn.tcl

# ---------------------------------------------------------------------------
# Buffers and ties
# ---------------------------------------------------------------------------

export MIN_BUF_CELL_AND_PORTS       = ed_hv_buf_2 A X
export TIEHI_CELL_AND_PORT          = ed_hv_tie L_HI
export TIELO_CELL_AND_PORT          = ed_hv_tie L_LO

export CTS_BUF_LIST                 = ed_hv_buf_2

# ---------------------------------------------------------------------------
# Antennas
# ---------------------------------------------------------------------------

# no antenna diode in ed_hv yet; check_antennas still reports after routing
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# ---------------------------------------------------------------------------
# Pins and routing
# ---------------------------------------------------------------------------

export IO_PLACER_V                  = Metal2
export IO_PLACER_H                  = Metal3

export MIN_ROUTING_LAYER            = Metal2
export MAX_ROUTING_LAYER            = Metal5

# ---------------------------------------------------------------------------
# Extraction and final
# ---------------------------------------------------------------------------

export KLAYOUT_TECH_FILE            = $(PLATFORM_DIR)/sg13g2.lyt
export RCX_RULES                    = $(PLATFORM_DIR)/rcx_patterns.rules

export PWR_NETS_VOLTAGES            = VDD 3.3
export GND_NETS_VOLTAGES            = VSS 0.0
export IR_DROP_LAYER                = Metal1
