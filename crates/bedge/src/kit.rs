// ============================================================================
// kit.rs : facts read from the kit
// ============================================================================

use tech::Kit;

pub fn report(kit: &Kit) -> String {
    let mut text = String::new();
    let row = &kit.row;
    text += &format!("kit        {}\n", kit.root.display());
    text += &format!("grid       {} nm\n", kit.grid);
    text += &format!("site       {} {} x {} nm\n", kit.site.name, kit.site.width, kit.site.height);
    for layer in &kit.routing {
        text += &format!("{:<10} {:?} pitch {} offset {} width {} nm\n", layer.name, layer.direction, layer.pitch, layer.offset, layer.width);
    }
    text += &format!("rails      VSS {}..{}  VDD {}..{} nm\n", row.vss_rail.y0, row.vss_rail.y1, row.vdd_rail.y0, row.vdd_rail.y1);
    text += &format!("nwell      {}..{} nm, {} nm past each side\n", row.nwell.y0, row.nwell.y1, row.nwell.overhang);
    for band in &row.psd {
        text += &format!("psd        {}..{} nm, {} nm past each side\n", band.y0, band.y1, band.overhang);
    }
    text += &format!(
        "ties       VSS {}..{}  VDD {}..{} nm, contacts {} nm at pitch {} from {}\n",
        row.vss_tie.y0, row.vss_tie.y1, row.vdd_tie.y0, row.vdd_tie.y1, row.vss_contacts.size, row.vss_contacts.pitch, row.vss_contacts.offset
    );
    text += &format!("layers     {}\n", kit.layers.len());
    text
}
