pub mod cells;
pub mod geom;
pub mod rules;
pub mod write;
