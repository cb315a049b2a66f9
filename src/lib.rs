//! Geometry core, cells and writers of the usher cell library for IHP SG13G2.

pub mod cells;
pub mod geom;
pub mod rules;
pub mod write;
