# ==============================================================================
# hardening_cases.toml  Edits of built cells and their hardening violations
# ==============================================================================

# Positions are in nm. delete erases the shape of a layer whose bounding box is
# centred on (x, y), clear cuts a box (x1, y1, x2, y2) out of a layer, unlabel
# erases Metal1 labels and unlist leaves the cell out of the storage list.
# expect gives every violation the edited cell must give, with no position
# where the violation is on the whole cell.

# ------------------------------------------------------------------------------
# HR.2 ring contacts
# ------------------------------------------------------------------------------

[fill_rail_contact]
cell   = "avr_fill"
delete = [["Cont", 240, 0]]
expect = [{ rule = "HR.2", x = 240, y = 0, text = "no contact at a ptap ring site" }]

[lsup_rail_contact]
cell   = "avr_lsup_x1"
delete = [["Cont", 12720, 0]]
expect = [{ rule = "HR.2", x = 12720, y = 0, text = "no contact at a ptap ring site" }]

[lsup_inner_contact]
cell   = "avr_lsup_x1"
delete = [["Cont", 12460, 5790]]
expect = [{ rule = "HR.2", x = 12460, y = 5790, text = "no contact at a ptap ring site" }]

[c2_vdd_rail_contact]
cell   = "avr_c2_x1"
delete = [["Cont", 5040, 9240]]
expect = [{ rule = "HR.2", x = 5040, y = 9240, text = "no contact at a ntap ring site" }]

# The contact at 0.22 um is the only one on its Metal1, and the site beside it
# at 0.56 um is cut by the A strip.
[inv_lone_contact]
cell   = "avr_inv_x1"
delete = [["Cont", 220, 5790]]
expect = [{ rule = "HR.2", x = 220, y = 5790, text = "no contact at a ptap ring site" }]

# The contact at 6.00 um is the only one on its Metal1, between two cuts.
[c2_lone_contact]
cell   = "avr_c2_x1"
delete = [["Cont", 6000, 5790]]
expect = [{ rule = "HR.2", x = 6000, y = 5790, text = "no contact at a ptap ring site" }]

# The site at 9.40 um beside this contact is cut, and the contact at 10.08 um
# shares its Metal1.
[c2_contact_beside_cut]
cell   = "avr_c2_x1"
delete = [["Cont", 9740, 5790]]
expect = [{ rule = "HR.2", x = 9740, y = 5790, text = "no contact at a ptap ring site" }]

# ------------------------------------------------------------------------------
# HR.3 closed rings
# ------------------------------------------------------------------------------

# The gap lies in the left leg of the VSS ring, which carries no contacts, so
# only HR.3 fires. The NMOS it leaves outside a closed ring fires with it.
[inv_open_ring]
cell   = "avr_inv_x1"
clear  = [["Activ", 0, 2000, 300, 2340]]
expect = [{ rule = "HR.3", x = 150, y = 2170, text = "ptap ring open" },
          { rule = "HR.3", x = 915, y = 4710, text = "NMOS gate outside a closed ptap ring" }]

# ------------------------------------------------------------------------------
# HR.4 storage cells
# ------------------------------------------------------------------------------

[c2_unlabelled]
cell    = "avr_c2_x1"
unlabel = ["N1", "N2", "N3", "N4"]
expect  = [{ rule = "HR.4", text = "no Metal1 label N1" }]

[tie_unlisted]
cell   = "avr_tie"
unlist = true
expect = [{ rule = "HR.4", text = "storage cell neither labelled nor listed" }]

# ------------------------------------------------------------------------------
# Clean cell with cut sites
# ------------------------------------------------------------------------------

# The sites at 1.58 um of both inner runs would put a contact's Metal1 0.10 um
# from the Y strip.
[inv_clean]
cell   = "avr_inv_x1"
expect = []
cut    = [[1580, 5790], [1580, 6570]]
hr2    = "2 runs under rails and 2 inside, 18 sites, 10 contacts, 8 sites cut by 4 crossing wires, 0 missing; side legs not checked"
