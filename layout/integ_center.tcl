# ============================================================================
# integ_center.tcl               Placement table of an integrator's centre
# ============================================================================
# The CMFB (devices c.*) and the reset switch (devices r.*) sit between the
# two transconductors of each integrator, and both integrators place them
# alike. Rows run from top to bottom, in the notation of the block scripts;
# a block script may append rows of its own.

set center_rows {
    {tap dummy:c.XMTPA c.XMTPA c.XMTNA c.XMB1 dummy:c.XMTPA tap}
    {tap dummy:c.XMTPB c.XMTPB c.XMTNB c.XMB2 dummy:c.XMTPB c.XMPUP c.XMPU c.XMPUN tap}
    {tap dummy:c.XMSP c.XMSP c.XMRP c.XMRN c.XMSN c.XMSN c.XMRN c.XMRP c.XMSP
     dummy:c.XMSP tap}
    {tap r.XMP2 r.XMDP2 r.XMP1 r.XMDP3 r.XMP3 tap}
    {tap dummy:c.XMDSA c.XMDSA c.XMDOA c.XMDOA c.XMDSA dummy:c.XMDSA tap}
    {tap c.XMPDP c.XMPD c.XMPDN r.XMNH2 r.XMN1 r.XMNH3 tap}
    {tap bars:c.XRDS1,c.XRDO1,c.XRDO2,c.XRDS2 tap}
    {tap r.XCDEC1 r.XCDEC2 tap}
    {tap r.XCDEC3 r.XCDEC4 tap}
}
